# Design failures

Each entry gives what failed, its cause and its fix. Entries are in the order they were met.

## Device tables

- **Peak-fT density quoted high.** A first single-point sweep put nmos_lvt J_pfT at 15 uA/fin at tt. The sweep had a 50 mV grid on a very flat fT peak. The table generator uses a 2.5 mV grid with a parabolic refinement and finds 12.4 uA/fin, which every density comment now uses.

## Channel

- **Loss figure not printed.** The first channel bench failed with "&loss_db[0]: no such variable". ngspice's echo cannot index a vector. The deck copies the value to a scalar before echoing it.
- **One-row AC sweep.** A single-frequency sweep came back with one row and the waveform reader rejected it. ngspice 45 returns one row for `ac lin 2`. Single points are swept as `ac lin 3` and the first row is used.
- **Dropped element passed silently.** A netlist line with a missing value only gave a wrong S21, because ngspice warns "is not a valid ... instance line, ignored" and goes on. Every ngspice runner in the project treats that warning as an error.

## Bias

- **Replica loop at 10 degrees of phase margin.** The first compensation put 0.5 pF at the amplifier output and 2 pF on vbn_cs, which gave two low-frequency poles inside the loop. The amplifier-output capacitor was removed, so the hold capacitor on the output sets the only dominant pole (at least 81 degrees at every corner).

## Front end

- **ctle bench ran every corner at typical.** The sign-off tool places its `.param` lines before the deck's, and ngspice keeps the last definition, so the deck's own `.param vdd=0.7` overrode the corner. Decks now set only `.param mmsig=0`.
- **False bias point in the ctle bench.** peaking_max came out at 3.4 dB because an unclamped servo on vbn_cs settled at a 2.94 V gate, a second solution where the model's current falls again. The bench now takes its bias from the real bias block.
- **Second CTLE stage gates at 0.475 V on a 0.645 V die.** A unit tail at Vds 0.2 V carries about 125 uA instead of the 100 uA defined at 0.1 V, so the load drops were larger than planned. The loads were cut to 110 ohm, which the gain margin allows.
- **Tail Vds 0.094 V at the bottom of a 7-bit run.** The first stage's low-side source followed its gate at code 7. The pair went from 320 to 384 fins and the code-7 degeneration resistor from 300 to 200 ohm.

## Measurements

- **Mean over a window ending on a step read double.** `integral()` summed a zero-width trapezoid twice when the window ended between two samples at the same time, so a 10 mA window read 20 mA. The trapezoid now skips repeated time points, and two test cases hold it.
