* wellsleep macro with its controller host, shared by the function, read, wake and power decks
* The deck that includes this file gives the model line of the host, whose
* plusarg picks the sequence.

* supplies from 0 V, each deck starts with uic
* The vdd ramp is the same straight line as the others, given as 100 segments.
* Their corners hold the time step under 2 ns, because the macro stopped in the
* ramp with a time step too small when the step was left to grow (at tt, and
* with 5 ns segments in 7 of 10 read mismatch samples at ss).
.param ramp = 200n
vdd vdd 0 pwl(0 0
+ {1*ramp/100} {1*vdd/100} {2*ramp/100} {2*vdd/100} {3*ramp/100} {3*vdd/100} {4*ramp/100} {4*vdd/100}
+ {5*ramp/100} {5*vdd/100} {6*ramp/100} {6*vdd/100} {7*ramp/100} {7*vdd/100} {8*ramp/100} {8*vdd/100}
+ {9*ramp/100} {9*vdd/100} {10*ramp/100} {10*vdd/100} {11*ramp/100} {11*vdd/100} {12*ramp/100} {12*vdd/100}
+ {13*ramp/100} {13*vdd/100} {14*ramp/100} {14*vdd/100} {15*ramp/100} {15*vdd/100} {16*ramp/100} {16*vdd/100}
+ {17*ramp/100} {17*vdd/100} {18*ramp/100} {18*vdd/100} {19*ramp/100} {19*vdd/100} {20*ramp/100} {20*vdd/100}
+ {21*ramp/100} {21*vdd/100} {22*ramp/100} {22*vdd/100} {23*ramp/100} {23*vdd/100} {24*ramp/100} {24*vdd/100}
+ {25*ramp/100} {25*vdd/100} {26*ramp/100} {26*vdd/100} {27*ramp/100} {27*vdd/100} {28*ramp/100} {28*vdd/100}
+ {29*ramp/100} {29*vdd/100} {30*ramp/100} {30*vdd/100} {31*ramp/100} {31*vdd/100} {32*ramp/100} {32*vdd/100}
+ {33*ramp/100} {33*vdd/100} {34*ramp/100} {34*vdd/100} {35*ramp/100} {35*vdd/100} {36*ramp/100} {36*vdd/100}
+ {37*ramp/100} {37*vdd/100} {38*ramp/100} {38*vdd/100} {39*ramp/100} {39*vdd/100} {40*ramp/100} {40*vdd/100}
+ {41*ramp/100} {41*vdd/100} {42*ramp/100} {42*vdd/100} {43*ramp/100} {43*vdd/100} {44*ramp/100} {44*vdd/100}
+ {45*ramp/100} {45*vdd/100} {46*ramp/100} {46*vdd/100} {47*ramp/100} {47*vdd/100} {48*ramp/100} {48*vdd/100}
+ {49*ramp/100} {49*vdd/100} {50*ramp/100} {50*vdd/100} {51*ramp/100} {51*vdd/100} {52*ramp/100} {52*vdd/100}
+ {53*ramp/100} {53*vdd/100} {54*ramp/100} {54*vdd/100} {55*ramp/100} {55*vdd/100} {56*ramp/100} {56*vdd/100}
+ {57*ramp/100} {57*vdd/100} {58*ramp/100} {58*vdd/100} {59*ramp/100} {59*vdd/100} {60*ramp/100} {60*vdd/100}
+ {61*ramp/100} {61*vdd/100} {62*ramp/100} {62*vdd/100} {63*ramp/100} {63*vdd/100} {64*ramp/100} {64*vdd/100}
+ {65*ramp/100} {65*vdd/100} {66*ramp/100} {66*vdd/100} {67*ramp/100} {67*vdd/100} {68*ramp/100} {68*vdd/100}
+ {69*ramp/100} {69*vdd/100} {70*ramp/100} {70*vdd/100} {71*ramp/100} {71*vdd/100} {72*ramp/100} {72*vdd/100}
+ {73*ramp/100} {73*vdd/100} {74*ramp/100} {74*vdd/100} {75*ramp/100} {75*vdd/100} {76*ramp/100} {76*vdd/100}
+ {77*ramp/100} {77*vdd/100} {78*ramp/100} {78*vdd/100} {79*ramp/100} {79*vdd/100} {80*ramp/100} {80*vdd/100}
+ {81*ramp/100} {81*vdd/100} {82*ramp/100} {82*vdd/100} {83*ramp/100} {83*vdd/100} {84*ramp/100} {84*vdd/100}
+ {85*ramp/100} {85*vdd/100} {86*ramp/100} {86*vdd/100} {87*ramp/100} {87*vdd/100} {88*ramp/100} {88*vdd/100}
+ {89*ramp/100} {89*vdd/100} {90*ramp/100} {90*vdd/100} {91*ramp/100} {91*vdd/100} {92*ramp/100} {92*vdd/100}
+ {93*ramp/100} {93*vdd/100} {94*ramp/100} {94*vdd/100} {95*ramp/100} {95*vdd/100} {96*ramp/100} {96*vdd/100}
+ {97*ramp/100} {97*vdd/100} {98*ramp/100} {98*vdd/100} {99*ramp/100} {99*vdd/100} {100*ramp/100} {100*vdd/100})
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vio vio 0 pwl(0 0 {ramp} {vdd})
.csparam supply = {vdd}

* Controller timing. The clock-to-output delay is the kit's sg13g2_dfrbp_1,
* CLK to Q with a 0.17 ns clock edge into 23 fF, taken from the Liberty of
* the supply (slow_1p08V_125C 0.46 ns, typ_1p20V_25C 0.31 ns,
* fast_1p32V_m40C 0.21 ns). The decks can't tell ss from sf at 1.08 V, so
* the slow library serves both. A 0.5 ns stand-in for the routed clock tree
* and output buffers is scaled by the same ratio until the flow's routed
* delays replace it.
.param clock_to_q = {vdd < 1.14 ? 0.46n : (vdd < 1.26 ? 0.31n : 0.21n)}
.param clock_tree = {0.5n * clock_to_q / 0.31n}
.csparam tree = {clock_tree}

* Clock, 100 MHz while the host holds run high. A gate that inverts its own
* output after half a period makes it, so that the host only ever reacts to
* its inputs, and the time step can grow while run is low.
aclock_gate [run_d ~clk_root_d] clk_root_d clock_gate
.model clock_gate d_and rise_delay=5n fall_delay=5n

* Sleep dwell monitor, a bench instrument that loads nothing. While asleep the
* trail follows SramVSS through a 100 us RC, so SramVSS leads it by about what
* it rises in 100 us, and rising is high above 1 mV. While awake the trail
* follows within 0.1 us, so it starts each sleep from the awake level. Only a
* rise counts, because SramVSS first dips below the trail as the footer turns
* off, and the crossing back would look settled.
btrail 0 trail i = (v(xdut.sramvss) - v(trail)) / (v(sleep) > {vdd/2} ? 100k : 100)
ctrail trail 0 1n
brising rising 0 v = min(2, max(0, 1000 * (v(xdut.sramvss) - v(trail))))
arising [rising] [rising_d] rising_adc
.model rising_adc adc_bridge in_low=1 in_high=1 rise_delay=10p fall_delay=10p

* host inputs: the controller clock behind its tree, start, bias_ok, rising and q
aclock [clk] [clk_ctrl_d] clock_adc
.model clock_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={clock_tree} fall_delay={clock_tree}
vstart start 0 pwl(0 0 290n 0 300n {vdd})
ain [start bias_ok q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [start_d bias_ok_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] input_adc
.model input_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* host and controller, whose register outputs leave after clock_to_q
ahost [clk_ctrl_d start_d bias_ok_d rising_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [run_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ we_d ce_d sleep_d waiting_d mark_d done_d] host

aoutput [clk_root_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ we_d ce_d sleep_d waiting_d mark_d done_d]
+ [clk_root a3_h a2_h a1_h a0_h d15_h d14_h d13_h d12_h d11_h d10_h d9_h d8_h d7_h d6_h d5_h d4_h d3_h d2_h d1_h d0_h
+ we_h ce_h sleep_h waiting mark done] output_dac
.model output_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* kit buffers into the macro pins
xbclk clk clk_root vio 0 sg13g2_buf_2
xba0 a0 a0_h vio 0 sg13g2_buf_2
xba1 a1 a1_h vio 0 sg13g2_buf_2
xba2 a2 a2_h vio 0 sg13g2_buf_2
xba3 a3 a3_h vio 0 sg13g2_buf_2
xbd0 d0 d0_h vio 0 sg13g2_buf_2
xbd1 d1 d1_h vio 0 sg13g2_buf_2
xbd2 d2 d2_h vio 0 sg13g2_buf_2
xbd3 d3 d3_h vio 0 sg13g2_buf_2
xbd4 d4 d4_h vio 0 sg13g2_buf_2
xbd5 d5 d5_h vio 0 sg13g2_buf_2
xbd6 d6 d6_h vio 0 sg13g2_buf_2
xbd7 d7 d7_h vio 0 sg13g2_buf_2
xbd8 d8 d8_h vio 0 sg13g2_buf_2
xbd9 d9 d9_h vio 0 sg13g2_buf_2
xbd10 d10 d10_h vio 0 sg13g2_buf_2
xbd11 d11 d11_h vio 0 sg13g2_buf_2
xbd12 d12 d12_h vio 0 sg13g2_buf_2
xbd13 d13 d13_h vio 0 sg13g2_buf_2
xbd14 d14 d14_h vio 0 sg13g2_buf_2
xbd15 d15 d15_h vio 0 sg13g2_buf_2
xbwe we we_h vio 0 sg13g2_buf_2
xbce ce ce_h vio 0 sg13g2_buf_2
xbsleep sleep sleep_h vio 0 sg13g2_buf_2

* the macro
xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we ce sleep
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 bias_ok vdd vdda 0 wellsleep

* DOUT into 20 fF of wire and the next stage's input
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
* bias_ok into the controller's synchroniser
cbias_ok bias_ok 0 2f

* Power-up states. With every node starting at 0 V the cells and the output
* latches ramp up balanced and resolve together after the ramp, which stops
* the run with a time step too small. Lifting one side by 0.3 V, below any
* junction's turn-on, starts every cell at 0 and every DOUT latch at 1.
* The cells are named as nets of the extracted array, because signoff does
* not rewrite names below the macro's instance.
.ic v(xdut.xarr.xr0_xc0_qb)=0.3 v(xdut.xarr.xr0_xc1_qb)=0.3 v(xdut.xarr.xr0_xc2_qb)=0.3 v(xdut.xarr.xr0_xc3_qb)=0.3 v(xdut.xarr.xr0_xc4_qb)=0.3 v(xdut.xarr.xr0_xc5_qb)=0.3 v(xdut.xarr.xr0_xc6_qb)=0.3 v(xdut.xarr.xr0_xc7_qb)=0.3 v(xdut.xarr.xr0_xc8_qb)=0.3 v(xdut.xarr.xr0_xc9_qb)=0.3 v(xdut.xarr.xr0_xc10_qb)=0.3 v(xdut.xarr.xr0_xc11_qb)=0.3 v(xdut.xarr.xr0_xc12_qb)=0.3 v(xdut.xarr.xr0_xc13_qb)=0.3 v(xdut.xarr.xr0_xc14_qb)=0.3 v(xdut.xarr.xr0_xc15_qb)=0.3
.ic v(xdut.xarr.xr1_xc0_qb)=0.3 v(xdut.xarr.xr1_xc1_qb)=0.3 v(xdut.xarr.xr1_xc2_qb)=0.3 v(xdut.xarr.xr1_xc3_qb)=0.3 v(xdut.xarr.xr1_xc4_qb)=0.3 v(xdut.xarr.xr1_xc5_qb)=0.3 v(xdut.xarr.xr1_xc6_qb)=0.3 v(xdut.xarr.xr1_xc7_qb)=0.3 v(xdut.xarr.xr1_xc8_qb)=0.3 v(xdut.xarr.xr1_xc9_qb)=0.3 v(xdut.xarr.xr1_xc10_qb)=0.3 v(xdut.xarr.xr1_xc11_qb)=0.3 v(xdut.xarr.xr1_xc12_qb)=0.3 v(xdut.xarr.xr1_xc13_qb)=0.3 v(xdut.xarr.xr1_xc14_qb)=0.3 v(xdut.xarr.xr1_xc15_qb)=0.3
.ic v(xdut.xarr.xr2_xc0_qb)=0.3 v(xdut.xarr.xr2_xc1_qb)=0.3 v(xdut.xarr.xr2_xc2_qb)=0.3 v(xdut.xarr.xr2_xc3_qb)=0.3 v(xdut.xarr.xr2_xc4_qb)=0.3 v(xdut.xarr.xr2_xc5_qb)=0.3 v(xdut.xarr.xr2_xc6_qb)=0.3 v(xdut.xarr.xr2_xc7_qb)=0.3 v(xdut.xarr.xr2_xc8_qb)=0.3 v(xdut.xarr.xr2_xc9_qb)=0.3 v(xdut.xarr.xr2_xc10_qb)=0.3 v(xdut.xarr.xr2_xc11_qb)=0.3 v(xdut.xarr.xr2_xc12_qb)=0.3 v(xdut.xarr.xr2_xc13_qb)=0.3 v(xdut.xarr.xr2_xc14_qb)=0.3 v(xdut.xarr.xr2_xc15_qb)=0.3
.ic v(xdut.xarr.xr3_xc0_qb)=0.3 v(xdut.xarr.xr3_xc1_qb)=0.3 v(xdut.xarr.xr3_xc2_qb)=0.3 v(xdut.xarr.xr3_xc3_qb)=0.3 v(xdut.xarr.xr3_xc4_qb)=0.3 v(xdut.xarr.xr3_xc5_qb)=0.3 v(xdut.xarr.xr3_xc6_qb)=0.3 v(xdut.xarr.xr3_xc7_qb)=0.3 v(xdut.xarr.xr3_xc8_qb)=0.3 v(xdut.xarr.xr3_xc9_qb)=0.3 v(xdut.xarr.xr3_xc10_qb)=0.3 v(xdut.xarr.xr3_xc11_qb)=0.3 v(xdut.xarr.xr3_xc12_qb)=0.3 v(xdut.xarr.xr3_xc13_qb)=0.3 v(xdut.xarr.xr3_xc14_qb)=0.3 v(xdut.xarr.xr3_xc15_qb)=0.3
.ic v(xdut.xarr.xr4_xc0_qb)=0.3 v(xdut.xarr.xr4_xc1_qb)=0.3 v(xdut.xarr.xr4_xc2_qb)=0.3 v(xdut.xarr.xr4_xc3_qb)=0.3 v(xdut.xarr.xr4_xc4_qb)=0.3 v(xdut.xarr.xr4_xc5_qb)=0.3 v(xdut.xarr.xr4_xc6_qb)=0.3 v(xdut.xarr.xr4_xc7_qb)=0.3 v(xdut.xarr.xr4_xc8_qb)=0.3 v(xdut.xarr.xr4_xc9_qb)=0.3 v(xdut.xarr.xr4_xc10_qb)=0.3 v(xdut.xarr.xr4_xc11_qb)=0.3 v(xdut.xarr.xr4_xc12_qb)=0.3 v(xdut.xarr.xr4_xc13_qb)=0.3 v(xdut.xarr.xr4_xc14_qb)=0.3 v(xdut.xarr.xr4_xc15_qb)=0.3
.ic v(xdut.xarr.xr5_xc0_qb)=0.3 v(xdut.xarr.xr5_xc1_qb)=0.3 v(xdut.xarr.xr5_xc2_qb)=0.3 v(xdut.xarr.xr5_xc3_qb)=0.3 v(xdut.xarr.xr5_xc4_qb)=0.3 v(xdut.xarr.xr5_xc5_qb)=0.3 v(xdut.xarr.xr5_xc6_qb)=0.3 v(xdut.xarr.xr5_xc7_qb)=0.3 v(xdut.xarr.xr5_xc8_qb)=0.3 v(xdut.xarr.xr5_xc9_qb)=0.3 v(xdut.xarr.xr5_xc10_qb)=0.3 v(xdut.xarr.xr5_xc11_qb)=0.3 v(xdut.xarr.xr5_xc12_qb)=0.3 v(xdut.xarr.xr5_xc13_qb)=0.3 v(xdut.xarr.xr5_xc14_qb)=0.3 v(xdut.xarr.xr5_xc15_qb)=0.3
.ic v(xdut.xarr.xr6_xc0_qb)=0.3 v(xdut.xarr.xr6_xc1_qb)=0.3 v(xdut.xarr.xr6_xc2_qb)=0.3 v(xdut.xarr.xr6_xc3_qb)=0.3 v(xdut.xarr.xr6_xc4_qb)=0.3 v(xdut.xarr.xr6_xc5_qb)=0.3 v(xdut.xarr.xr6_xc6_qb)=0.3 v(xdut.xarr.xr6_xc7_qb)=0.3 v(xdut.xarr.xr6_xc8_qb)=0.3 v(xdut.xarr.xr6_xc9_qb)=0.3 v(xdut.xarr.xr6_xc10_qb)=0.3 v(xdut.xarr.xr6_xc11_qb)=0.3 v(xdut.xarr.xr6_xc12_qb)=0.3 v(xdut.xarr.xr6_xc13_qb)=0.3 v(xdut.xarr.xr6_xc14_qb)=0.3 v(xdut.xarr.xr6_xc15_qb)=0.3
.ic v(xdut.xarr.xr7_xc0_qb)=0.3 v(xdut.xarr.xr7_xc1_qb)=0.3 v(xdut.xarr.xr7_xc2_qb)=0.3 v(xdut.xarr.xr7_xc3_qb)=0.3 v(xdut.xarr.xr7_xc4_qb)=0.3 v(xdut.xarr.xr7_xc5_qb)=0.3 v(xdut.xarr.xr7_xc6_qb)=0.3 v(xdut.xarr.xr7_xc7_qb)=0.3 v(xdut.xarr.xr7_xc8_qb)=0.3 v(xdut.xarr.xr7_xc9_qb)=0.3 v(xdut.xarr.xr7_xc10_qb)=0.3 v(xdut.xarr.xr7_xc11_qb)=0.3 v(xdut.xarr.xr7_xc12_qb)=0.3 v(xdut.xarr.xr7_xc13_qb)=0.3 v(xdut.xarr.xr7_xc14_qb)=0.3 v(xdut.xarr.xr7_xc15_qb)=0.3
.ic v(xdut.xarr.xr8_xc0_qb)=0.3 v(xdut.xarr.xr8_xc1_qb)=0.3 v(xdut.xarr.xr8_xc2_qb)=0.3 v(xdut.xarr.xr8_xc3_qb)=0.3 v(xdut.xarr.xr8_xc4_qb)=0.3 v(xdut.xarr.xr8_xc5_qb)=0.3 v(xdut.xarr.xr8_xc6_qb)=0.3 v(xdut.xarr.xr8_xc7_qb)=0.3 v(xdut.xarr.xr8_xc8_qb)=0.3 v(xdut.xarr.xr8_xc9_qb)=0.3 v(xdut.xarr.xr8_xc10_qb)=0.3 v(xdut.xarr.xr8_xc11_qb)=0.3 v(xdut.xarr.xr8_xc12_qb)=0.3 v(xdut.xarr.xr8_xc13_qb)=0.3 v(xdut.xarr.xr8_xc14_qb)=0.3 v(xdut.xarr.xr8_xc15_qb)=0.3
.ic v(xdut.xarr.xr9_xc0_qb)=0.3 v(xdut.xarr.xr9_xc1_qb)=0.3 v(xdut.xarr.xr9_xc2_qb)=0.3 v(xdut.xarr.xr9_xc3_qb)=0.3 v(xdut.xarr.xr9_xc4_qb)=0.3 v(xdut.xarr.xr9_xc5_qb)=0.3 v(xdut.xarr.xr9_xc6_qb)=0.3 v(xdut.xarr.xr9_xc7_qb)=0.3 v(xdut.xarr.xr9_xc8_qb)=0.3 v(xdut.xarr.xr9_xc9_qb)=0.3 v(xdut.xarr.xr9_xc10_qb)=0.3 v(xdut.xarr.xr9_xc11_qb)=0.3 v(xdut.xarr.xr9_xc12_qb)=0.3 v(xdut.xarr.xr9_xc13_qb)=0.3 v(xdut.xarr.xr9_xc14_qb)=0.3 v(xdut.xarr.xr9_xc15_qb)=0.3
.ic v(xdut.xarr.xr10_xc0_qb)=0.3 v(xdut.xarr.xr10_xc1_qb)=0.3 v(xdut.xarr.xr10_xc2_qb)=0.3 v(xdut.xarr.xr10_xc3_qb)=0.3 v(xdut.xarr.xr10_xc4_qb)=0.3 v(xdut.xarr.xr10_xc5_qb)=0.3 v(xdut.xarr.xr10_xc6_qb)=0.3 v(xdut.xarr.xr10_xc7_qb)=0.3 v(xdut.xarr.xr10_xc8_qb)=0.3 v(xdut.xarr.xr10_xc9_qb)=0.3 v(xdut.xarr.xr10_xc10_qb)=0.3 v(xdut.xarr.xr10_xc11_qb)=0.3 v(xdut.xarr.xr10_xc12_qb)=0.3 v(xdut.xarr.xr10_xc13_qb)=0.3 v(xdut.xarr.xr10_xc14_qb)=0.3 v(xdut.xarr.xr10_xc15_qb)=0.3
.ic v(xdut.xarr.xr11_xc0_qb)=0.3 v(xdut.xarr.xr11_xc1_qb)=0.3 v(xdut.xarr.xr11_xc2_qb)=0.3 v(xdut.xarr.xr11_xc3_qb)=0.3 v(xdut.xarr.xr11_xc4_qb)=0.3 v(xdut.xarr.xr11_xc5_qb)=0.3 v(xdut.xarr.xr11_xc6_qb)=0.3 v(xdut.xarr.xr11_xc7_qb)=0.3 v(xdut.xarr.xr11_xc8_qb)=0.3 v(xdut.xarr.xr11_xc9_qb)=0.3 v(xdut.xarr.xr11_xc10_qb)=0.3 v(xdut.xarr.xr11_xc11_qb)=0.3 v(xdut.xarr.xr11_xc12_qb)=0.3 v(xdut.xarr.xr11_xc13_qb)=0.3 v(xdut.xarr.xr11_xc14_qb)=0.3 v(xdut.xarr.xr11_xc15_qb)=0.3
.ic v(xdut.xarr.xr12_xc0_qb)=0.3 v(xdut.xarr.xr12_xc1_qb)=0.3 v(xdut.xarr.xr12_xc2_qb)=0.3 v(xdut.xarr.xr12_xc3_qb)=0.3 v(xdut.xarr.xr12_xc4_qb)=0.3 v(xdut.xarr.xr12_xc5_qb)=0.3 v(xdut.xarr.xr12_xc6_qb)=0.3 v(xdut.xarr.xr12_xc7_qb)=0.3 v(xdut.xarr.xr12_xc8_qb)=0.3 v(xdut.xarr.xr12_xc9_qb)=0.3 v(xdut.xarr.xr12_xc10_qb)=0.3 v(xdut.xarr.xr12_xc11_qb)=0.3 v(xdut.xarr.xr12_xc12_qb)=0.3 v(xdut.xarr.xr12_xc13_qb)=0.3 v(xdut.xarr.xr12_xc14_qb)=0.3 v(xdut.xarr.xr12_xc15_qb)=0.3
.ic v(xdut.xarr.xr13_xc0_qb)=0.3 v(xdut.xarr.xr13_xc1_qb)=0.3 v(xdut.xarr.xr13_xc2_qb)=0.3 v(xdut.xarr.xr13_xc3_qb)=0.3 v(xdut.xarr.xr13_xc4_qb)=0.3 v(xdut.xarr.xr13_xc5_qb)=0.3 v(xdut.xarr.xr13_xc6_qb)=0.3 v(xdut.xarr.xr13_xc7_qb)=0.3 v(xdut.xarr.xr13_xc8_qb)=0.3 v(xdut.xarr.xr13_xc9_qb)=0.3 v(xdut.xarr.xr13_xc10_qb)=0.3 v(xdut.xarr.xr13_xc11_qb)=0.3 v(xdut.xarr.xr13_xc12_qb)=0.3 v(xdut.xarr.xr13_xc13_qb)=0.3 v(xdut.xarr.xr13_xc14_qb)=0.3 v(xdut.xarr.xr13_xc15_qb)=0.3
.ic v(xdut.xarr.xr14_xc0_qb)=0.3 v(xdut.xarr.xr14_xc1_qb)=0.3 v(xdut.xarr.xr14_xc2_qb)=0.3 v(xdut.xarr.xr14_xc3_qb)=0.3 v(xdut.xarr.xr14_xc4_qb)=0.3 v(xdut.xarr.xr14_xc5_qb)=0.3 v(xdut.xarr.xr14_xc6_qb)=0.3 v(xdut.xarr.xr14_xc7_qb)=0.3 v(xdut.xarr.xr14_xc8_qb)=0.3 v(xdut.xarr.xr14_xc9_qb)=0.3 v(xdut.xarr.xr14_xc10_qb)=0.3 v(xdut.xarr.xr14_xc11_qb)=0.3 v(xdut.xarr.xr14_xc12_qb)=0.3 v(xdut.xarr.xr14_xc13_qb)=0.3 v(xdut.xarr.xr14_xc14_qb)=0.3 v(xdut.xarr.xr14_xc15_qb)=0.3
.ic v(xdut.xarr.xr15_xc0_qb)=0.3 v(xdut.xarr.xr15_xc1_qb)=0.3 v(xdut.xarr.xr15_xc2_qb)=0.3 v(xdut.xarr.xr15_xc3_qb)=0.3 v(xdut.xarr.xr15_xc4_qb)=0.3 v(xdut.xarr.xr15_xc5_qb)=0.3 v(xdut.xarr.xr15_xc6_qb)=0.3 v(xdut.xarr.xr15_xc7_qb)=0.3 v(xdut.xarr.xr15_xc8_qb)=0.3 v(xdut.xarr.xr15_xc9_qb)=0.3 v(xdut.xarr.xr15_xc10_qb)=0.3 v(xdut.xarr.xr15_xc11_qb)=0.3 v(xdut.xarr.xr15_xc12_qb)=0.3 v(xdut.xarr.xr15_xc13_qb)=0.3 v(xdut.xarr.xr15_xc14_qb)=0.3 v(xdut.xarr.xr15_xc15_qb)=0.3
.ic v(xdut.xsa0.na)=0.3 v(xdut.xsa1.na)=0.3 v(xdut.xsa2.na)=0.3 v(xdut.xsa3.na)=0.3 v(xdut.xsa4.na)=0.3 v(xdut.xsa5.na)=0.3 v(xdut.xsa6.na)=0.3 v(xdut.xsa7.na)=0.3 v(xdut.xsa8.na)=0.3 v(xdut.xsa9.na)=0.3 v(xdut.xsa10.na)=0.3 v(xdut.xsa11.na)=0.3 v(xdut.xsa12.na)=0.3 v(xdut.xsa13.na)=0.3 v(xdut.xsa14.na)=0.3 v(xdut.xsa15.na)=0.3
