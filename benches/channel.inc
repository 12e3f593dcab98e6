.subckt channel ip in op on

* AC COUPLING
* 100 nF against the 100 ohm of source and termination puts the corner at 16 kHz, so a
* 7-bit run at 16 Gb/s droops by under 0.01%.
Ccp ip ap 100n
Ccn in an 100n

* FLAT DELAY
* The two sides are uncoupled 50 ohm lines, so the differential impedance is 100 ohm.
Tp ap 0 bp 0 Z0=50 TD=1n rel=10
Tn an 0 bn 0 Z0=50 TD=1n rel=10

* STRIPLINE LOSS
Xlp bp cp channel_line
Xln bn cn channel_line

* EDGE CONNECTOR
Xkp cp dp channel_connector
Xkn cn dn channel_connector

* PACKAGE
Xpp dp op channel_package
Xpn dn on channel_package
.ends channel

* Eight pi sections hold the whole line loss in 60 ps, so the shunt arms at the
* two ends carry half weight.
.subckt channel_line a b
Xh0 a channel_shunt share=0.5
Xs1 a n1 channel_series
Xh1 n1 channel_shunt
Xs2 n1 n2 channel_series
Xh2 n2 channel_shunt
Xs3 n2 n3 channel_series
Xh3 n3 channel_shunt
Xs4 n3 n4 channel_series
Xh4 n4 channel_shunt
Xs5 n4 n5 channel_series
Xh5 n5 channel_shunt
Xs6 n5 n6 channel_series
Xh6 n6 channel_shunt
Xs7 n6 n7 channel_series
Xh7 n7 channel_shunt
Xs8 n7 b channel_series
Xh8 b channel_shunt share=0.5
.ends channel_line

* Skin effect: each R-L pair turns resistive above its corner (0.2, 4 and 20 GHz).
.subckt channel_series a b
L0 a s0 225p
R0 s0 s1 0.19
R1 s1 s2 2.7
L1 s1 s2 2.1n
R2 s2 s3 5.5
L2 s2 s3 220p
R3 s3 b 10.5
L3 s3 b 84p
.ends channel_series

* Dielectric loss: each R-C branch conducts above its corner (0.7, 7 and 40 GHz).
.subckt channel_shunt a share=1
C0 a 0 {15f*share}
R1 a s1 {1.25k/share}
C1 s1 0 {180f*share}
R2 a s2 {220/share}
C2 s2 0 {100f*share}
R3 a s3 {31/share}
C3 s3 0 {130f*share}
.ends channel_shunt

.subckt channel_connector a b
C1 a 0 150f
L1 a b 600p
C2 b 0 150f
.ends channel_connector

* Ball to bump. The pad and ESD capacitance sits in the receiver termination.
.subckt channel_package a b
C1 a 0 100f
L1 a s1 400p
R1 s1 b 0.3
.ends channel_package
