# Interpolator control decode

The interpolator adds the I and Q clocks in two differential pairs whose tails share 16 unit currents of 100 uA. Each unit line steers its unit to the Q pair when high and to the I pair when low, so the number of high lines n is the Q weight and 16 - n is the I weight. The lines are used as a thermometer, with u0 to u(n-1) high. si inverts the I contribution and sq inverts the Q contribution.

## Decode

A code c from 0 to 63 places the output 5.625 degrees (1.95 ps) per code behind the I clock, plus the fixed delay of the clock path. With m = c mod 16:

| Codes | High unit lines | si | sq | Phase |
|---|---|---|---|---|
| 0 to 15 | u0 to u(m-1) | 0 | 0 | +I toward +Q |
| 16 to 31 | u0 to u(15-m) | 1 | 0 | +Q toward -I |
| 32 to 47 | u0 to u(m-1) | 1 | 1 | -I toward -Q |
| 48 to 63 | u0 to u(15-m) | 0 | 1 | -Q toward +I |

Codes 0 and 32 have no line high, and codes 16 and 48 have every line high.

## Steps between codes

Every step inside a quadrant changes exactly one unit line. The four steps into an axis code also flip the polarity line of the pair whose weight becomes zero:

| Step | Lines that change | Weight left at the new code |
|---|---|---|
| 15 to 16 | u15 rises, si rises | Q only |
| 31 to 32 | u0 falls, sq rises | I only |
| 47 to 48 | u15 rises, si falls | Q only |
| 63 to 0 | u0 falls, sq falls | I only |

No decode with 16 units and 64 codes can change one line per step. Between codes 15 and 17 the I weight goes from one unit to zero and back to one unit while its sign changes, which is three line changes in two steps. We pair the polarity flip with the unit line that empties its pair. If the two lines arrive in either order, the interpolator passes only through the target code or the code just beyond it (code 17 on the way from 15 to 16), so skew on the lines never shows a far phase. A check that each update toggles at most one line must allow the polarity line on these four steps.

## Polarity switch

The polarity is swapped at the pair inputs by PMOS pass gates, two per input line. This adds no device to the tail stack, which at 0.645 V already holds the unit tail, its steering switch and the pair. The clock common mode sits near vdd - 0.15 V, where a PMOS pass gate has about 0.5 V of overdrive and an NMOS one almost none. The swap is not glitch-free, which is acceptable because a polarity only changes as its pair's weight reaches zero.
