* wellsleep sleep bias generator and wake footer

* four cell pull-ups in series
.subckt biasgen_pcol4 d g s b
xp0 n0 g s  b sg13_lv_pmos w=0.15u l=0.50u
xp1 n1 g n0 b sg13_lv_pmos w=0.15u l=0.50u
xp2 n2 g n1 b sg13_lv_pmos w=0.15u l=0.50u
xp3 d  g n2 b sg13_lv_pmos w=0.15u l=0.50u
.ends biasgen_pcol4

* four cell pull-downs in series
.subckt biasgen_ncol4 d g s b
xn0 d  g n0 b sg13_lv_nmos w=0.30u l=0.13u
xn1 n0 g n1 b sg13_lv_nmos w=0.30u l=0.13u
xn2 n1 g n2 b sg13_lv_nmos w=0.30u l=0.13u
xn3 n2 g s  b sg13_lv_nmos w=0.30u l=0.13u
.ends biasgen_ncol4

* reference mirror unit, thirteen 1 um devices in series
* The area keeps the mirrors' offset small against the pair's UT ln 12. With
* the four-device column the reference had no live state in 2 of 30 samples at
* ss, 1.08 V, 0 C.
.subckt biasgen_nmir d g s b
xn0 d   g n0  b sg13_lv_nmos w=1u l=0.13u
xn1 n0  g n1  b sg13_lv_nmos w=1u l=0.13u
xn2 n1  g n2  b sg13_lv_nmos w=1u l=0.13u
xn3 n2  g n3  b sg13_lv_nmos w=1u l=0.13u
xn4 n3  g n4  b sg13_lv_nmos w=1u l=0.13u
xn5 n4  g n5  b sg13_lv_nmos w=1u l=0.13u
xn6 n5  g n6  b sg13_lv_nmos w=1u l=0.13u
xn7 n6  g n7  b sg13_lv_nmos w=1u l=0.13u
xn8 n7  g n8  b sg13_lv_nmos w=1u l=0.13u
xn9 n8  g n9  b sg13_lv_nmos w=1u l=0.13u
xn10 n9 g n10 b sg13_lv_nmos w=1u l=0.13u
xn11 n10 g n11 b sg13_lv_nmos w=1u l=0.13u
xn12 n11 g s  b sg13_lv_nmos w=1u l=0.13u
.ends biasgen_nmir

* 4 x 4 array of cell pull-ups (P1, P2 and the clamp unit)
.subckt biasgen_p4x4 d g s b
xc0 d g s b biasgen_pcol4
xc1 d g s b biasgen_pcol4
xc2 d g s b biasgen_pcol4
xc3 d g s b biasgen_pcol4
.ends biasgen_p4x4

* PFET replica diode, two columns of eight pull-ups
* Eight in series rather than the cell's own 4 x 4 sets the current density
* well above the off-current at ff, 70 C from a 1 to 2 nA bias, so each diode
* drops about a threshold there instead of 0.15 V.
.subckt biasgen_pdiode s d b
xa0 na d s  b biasgen_pcol4
xa1 d  d na b biasgen_pcol4
xb0 nb d s  b biasgen_pcol4
xb1 d  d nb b biasgen_pcol4
.ends biasgen_pdiode

* NFET replica diode, six columns of eight pull-downs, bodies on the substrate
* Six columns rather than two lower the density, so that A2 leaves about 0.54 V
* across the cells at ff, 1.32 V, 70 C.
.subckt biasgen_ndiode d s b
xa0 d  d na b biasgen_ncol4
xa1 na d s  b biasgen_ncol4
xb0 d  d nb b biasgen_ncol4
xb1 nb d s  b biasgen_ncol4
xc0 d  d nc b biasgen_ncol4
xc1 nc d s  b biasgen_ncol4
xd0 d  d nd b biasgen_ncol4
xd1 nd d s  b biasgen_ncol4
xe0 d  d ne b biasgen_ncol4
xe1 ne d s  b biasgen_ncol4
xf0 d  d nf b biasgen_ncol4
xf1 nf d s  b biasgen_ncol4
.ends biasgen_ndiode

.subckt biasgen sleep sramvss bias_ok vdd vdda vss

* self-cascode reference
* The top pair works in moderate inversion, so the current follows
* mu Cox UT^2 W/L of the long devices and hardly their threshold.
xscm0 s0 vg vdda  vdda sg13_lv_pmos w=0.15u l=10u
xscm1 s1 vg s0    vdda sg13_lv_pmos w=0.15u l=10u
xscm2 s2 vg s1    vdda sg13_lv_pmos w=0.15u l=10u
xscm3 s3 vg s2    vdda sg13_lv_pmos w=0.15u l=10u
xscm4 s4 vg s3    vdda sg13_lv_pmos w=0.15u l=10u
xscm5 s5 vg s4    vdda sg13_lv_pmos w=0.15u l=10u
xscm6 s6 vg s5    vdda sg13_lv_pmos w=0.15u l=10u
xscm7 vx vg s6    vdda sg13_lv_pmos w=0.15u l=10u
xscm8 t0 vg vx    vdda sg13_lv_pmos w=0.15u l=10u
xscm9 t1 vg t0    vdda sg13_lv_pmos w=0.15u l=10u
xscm10 t2 vg t1   vdda sg13_lv_pmos w=0.15u l=10u
xscm11 t3 vg t2   vdda sg13_lv_pmos w=0.15u l=10u
xscm12 vg vg t3   vdda sg13_lv_pmos w=0.15u l=10u

* weak-inversion pair, 1 : 12, sets vdda - vx to UT ln 12
* Single 0.3 x 8 um devices rather than cell pull-ups: their offset is a few mV
* against the 60 mV that sets the current, so the reference spreads by about
* 0.25 in ln I at ss instead of 1.8.
xptat vp vp vdda vdda sg13_lv_pmos w=0.3u l=8u
xptat0 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat1 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat2 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat3 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat4 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat5 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat6 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat7 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat8 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat9 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat10 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u
xptat11 vn vp vx vdda sg13_lv_pmos w=0.3u l=8u

* NMOS mirror, one column a reference branch
xmirror vn vn vss vss biasgen_nmir
xmirrorg vg vn vss vss biasgen_nmir
xmirrorp vp vn vss vss biasgen_nmir

* start-up
* The reference also has a dead state with vg near vdda, which a ramp from 0 V
* reaches at ss. While start is low the injector drives vn, and so every
* mirror. Release comes from a copy of the stack device on vg, which
* only conducts once the mirrors have pulled the large vg node down. Its
* 7 to 14 nA is 200 times the leak at ff, 70 C. The leak has its gate on its
* source, so it tracks the copy's own off-current at every corner.
* The capacitor keeps start low while the supply ramps. Without it the gate
* coupling of the injector lifted start with the supply at ss, and the
* reference took milliseconds to come up.
xstartcopy start vg vdda vdda sg13_lv_pmos w=0.15u l=10u
xstartleak vss start start vdda sg13_lv_pmos w=0.15u l=0.5u
* The injector is one long device. With a column of cell pull-ups it pulled vg
* down so fast that the inner nodes of the self-cascode went below ground in a
* transient at reltol 1e-3, which then stopped with a time step too small.
xinject vn start vdda vdda sg13_lv_pmos w=0.15u l=10u
xstartcap start vss cap_cmim w=4.5u l=4.5u

* PFET replica stack and P1
xpstack0 vdda pa vdda biasgen_pdiode
xpstack1 pa a1 vdda biasgen_pdiode
xp1 g1 g1 a1 vdda biasgen_p4x4
xsink1a g1 vn vss vss biasgen_nmir
xsink1b g1 vn vss vss biasgen_nmir
xsink1c g1 vn vss vss biasgen_nmir

* NFET replica stack and P2
xnstack0 vdda na vss biasgen_ndiode
xnstack1 na a2 vss biasgen_ndiode
xp2 g2 g2 a2 vdda biasgen_p4x4
xsink2a g2 vn vss vss biasgen_nmir
xsink2b g2 vn vss vss biasgen_nmir
xsink2c g2 vn vss vss biasgen_nmir

* clamps, eight copies of P1 and of P2
xclamp1a vss g1 sramvss vdda biasgen_p4x4
xclamp1b vss g1 sramvss vdda biasgen_p4x4
xclamp1c vss g1 sramvss vdda biasgen_p4x4
xclamp1d vss g1 sramvss vdda biasgen_p4x4
xclamp1e vss g1 sramvss vdda biasgen_p4x4
xclamp1f vss g1 sramvss vdda biasgen_p4x4
xclamp1g vss g1 sramvss vdda biasgen_p4x4
xclamp1h vss g1 sramvss vdda biasgen_p4x4
xclamp2a vss g2 sramvss vdda biasgen_p4x4
xclamp2b vss g2 sramvss vdda biasgen_p4x4
xclamp2c vss g2 sramvss vdda biasgen_p4x4
xclamp2d vss g2 sramvss vdda biasgen_p4x4
xclamp2e vss g2 sramvss vdda biasgen_p4x4
xclamp2f vss g2 sramvss vdda biasgen_p4x4
xclamp2g vss g2 sramvss vdda biasgen_p4x4
xclamp2h vss g2 sramvss vdda biasgen_p4x4

* settle timer
* A quarter of the reference charges the capacitor from the release, so the
* delay tracks the clamp gates' C dV / I_b. The large gates on vp and vn settle
* the clamp gates in about 150 us at tt and sf. A single pair device tripped
* during the start-up kick, 36 to 60 us after the ramp.
* Note that the timer then takes about 1 ms to reach the rail at ff, and the
* inverter below draws up to a few microamperes from vdd until it is near.
* A keeper on the timer and a current-limited inverter each made the operating
* point fail, so this tail stays, once after power-up.
xtimersrc0 timer0 vp vdda vdda sg13_lv_pmos w=0.3u l=8u
xtimersrc1 timer1 vp timer0 vdda sg13_lv_pmos w=0.3u l=8u
xtimersrc2 timer2 vp timer1 vdda sg13_lv_pmos w=0.3u l=8u
xtimersrc3 timer vp timer2 vdda sg13_lv_pmos w=0.3u l=8u
xtimercap timer vss cap_cmim w=12u l=12u
xtimerrst timer startb vss vss biasgen_ncol4
xstinvp startb start vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xstinvn startb start vss vss sg13_lv_nmos w=0.15u l=0.13u

* bias_ok
* Long pull-ups and a stacked pull-down keep the gates' leakage on vdd near
* 0.3 nA at ff, 70 C.
xtinvp timerb timer vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xtinvn timerb timer vss vss sg13_lv_nmos w=0.15u l=0.13u
xokp bias_ok timerb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xokn0 bias_ok timerb nok vss sg13_lv_nmos w=0.15u l=0.13u
xokn1 nok timerb vss vss sg13_lv_nmos w=0.15u l=0.13u

* footer driver
* One stage, so that only the stacked pull-up leaks in sleep (2.8 nA at ff,
* 70 C against 17 nA for the three-stage driver). Two 4 um devices in series
* still lift the footer gates to 90% within 0.5 ns at ss, 1.08 V, 0 C.
xfdrvn footgate sleep vss vss sg13_lv_nmos w=1u l=0.13u
xfdrvp0 nfd sleep vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xfdrvp1 footgate sleep nfd vdd sg13_lv_pmos w=4u l=0.13u ng=4

* two-high wake footer
* Two in series, each 25 um, keep SramVSS under 25 mV through the read bench's
* row reads at ss, 1.08 V, 0 C (22 mV on the extracted array) and leak about
* 6 nA at 0.75 V, ff, 70 C.
xfoot0 sramvss footgate nfoot vss sg13_lv_nmos w=25u l=0.13u ng=10
xfoot1 nfoot footgate vss vss sg13_lv_nmos w=25u l=0.13u ng=10
.ends biasgen
