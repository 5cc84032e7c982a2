* sleep: sleep current of the array and bias generator at the settled level, against the idle array

* The macro is put together from its cells as in the top level, with ammeters
* on every path that the sleep current counts: the array's and the
* generator's vdda, the 32 bitlines into the array, and the generator's vdd.
* vper carries the rest of the periphery, which the row leaves out. Every
* ammeter reads positive for current into the macro.

* supplies ramp from 0 V in 10 us, in a hundred steps to keep the time step short
vdd vdd 0 dc {vdd} pwl(
+ 0u 0 0.1u {vdd*0.01} 0.2u {vdd*0.02} 0.3u {vdd*0.03} 0.4u {vdd*0.04} 0.5u {vdd*0.05} 0.6u {vdd*0.06} 0.7u {vdd*0.07} 0.8u {vdd*0.08} 0.9u {vdd*0.09}
+ 1u {vdd*0.1} 1.1u {vdd*0.11} 1.2u {vdd*0.12} 1.3u {vdd*0.13} 1.4u {vdd*0.14} 1.5u {vdd*0.15} 1.6u {vdd*0.16} 1.7u {vdd*0.17} 1.8u {vdd*0.18} 1.9u {vdd*0.19}
+ 2u {vdd*0.2} 2.1u {vdd*0.21} 2.2u {vdd*0.22} 2.3u {vdd*0.23} 2.4u {vdd*0.24} 2.5u {vdd*0.25} 2.6u {vdd*0.26} 2.7u {vdd*0.27} 2.8u {vdd*0.28} 2.9u {vdd*0.29}
+ 3u {vdd*0.3} 3.1u {vdd*0.31} 3.2u {vdd*0.32} 3.3u {vdd*0.33} 3.4u {vdd*0.34} 3.5u {vdd*0.35} 3.6u {vdd*0.36} 3.7u {vdd*0.37} 3.8u {vdd*0.38} 3.9u {vdd*0.39}
+ 4u {vdd*0.4} 4.1u {vdd*0.41} 4.2u {vdd*0.42} 4.3u {vdd*0.43} 4.4u {vdd*0.44} 4.5u {vdd*0.45} 4.6u {vdd*0.46} 4.7u {vdd*0.47} 4.8u {vdd*0.48} 4.9u {vdd*0.49}
+ 5u {vdd*0.5} 5.1u {vdd*0.51} 5.2u {vdd*0.52} 5.3u {vdd*0.53} 5.4u {vdd*0.54} 5.5u {vdd*0.55} 5.6u {vdd*0.56} 5.7u {vdd*0.57} 5.8u {vdd*0.58} 5.9u {vdd*0.59}
+ 6u {vdd*0.6} 6.1u {vdd*0.61} 6.2u {vdd*0.62} 6.3u {vdd*0.63} 6.4u {vdd*0.64} 6.5u {vdd*0.65} 6.6u {vdd*0.66} 6.7u {vdd*0.67} 6.8u {vdd*0.68} 6.9u {vdd*0.69}
+ 7u {vdd*0.7} 7.1u {vdd*0.71} 7.2u {vdd*0.72} 7.3u {vdd*0.73} 7.4u {vdd*0.74} 7.5u {vdd*0.75} 7.6u {vdd*0.76} 7.7u {vdd*0.77} 7.8u {vdd*0.78} 7.9u {vdd*0.79}
+ 8u {vdd*0.8} 8.1u {vdd*0.81} 8.2u {vdd*0.82} 8.3u {vdd*0.83} 8.4u {vdd*0.84} 8.5u {vdd*0.85} 8.6u {vdd*0.86} 8.7u {vdd*0.87} 8.8u {vdd*0.88} 8.9u {vdd*0.89}
+ 9u {vdd*0.9} 9.1u {vdd*0.91} 9.2u {vdd*0.92} 9.3u {vdd*0.93} 9.4u {vdd*0.94} 9.5u {vdd*0.95} 9.6u {vdd*0.96} 9.7u {vdd*0.97} 9.8u {vdd*0.98} 9.9u {vdd*0.99}
+ 10u {vdd}
+ )
vmarr vdd vdda_arr 0
vmgen vdd vdda_gen 0
vmgenvdd vdd vdd_gen 0
vper vdd vddp 0
* The pin drivers ramp with the supply. On a fixed supply they stopped 8 of
* 30 mismatch samples at ff at the first time point (at clk).
vbench vbench vdd 0
.csparam supply = {vdd}

* pins through kit buffers on their own supply
* The clock stays low through the idle and the dwell and runs at 100 MHz
* after it. Its delay is set once the dwell is known. Sleep rises at 60 us
* with a 100 ps edge. With a 100 ns edge, one time step early in the edge put
* every cell at its metastable point while the footer was still on, which is
* a solver failure and not the circuit.
vclk clkin 0 pulse(0 {vdd} 1 100p 100p 4.9n 10n)
vsleep sleepin 0 pwl(0 0 60u 0 60.0001u {vdd})
xbclk clk clkin vbench 0 sg13g2_buf_2
xbsleep sleep sleepin vbench 0 sg13g2_buf_2
xba0 a0 0 vbench 0 sg13g2_buf_2
xba1 a1 0 vbench 0 sg13g2_buf_2
xba2 a2 0 vbench 0 sg13g2_buf_2
xba3 a3 0 vbench 0 sg13g2_buf_2
xbce ce 0 vbench 0 sg13g2_buf_2
xbwe we 0 vbench 0 sg13g2_buf_2
xbd0 d0 0 vbench 0 sg13g2_buf_2
xbd1 d1 0 vbench 0 sg13g2_buf_2
xbd2 d2 0 vbench 0 sg13g2_buf_2
xbd3 d3 0 vbench 0 sg13g2_buf_2
xbd4 d4 0 vbench 0 sg13g2_buf_2
xbd5 d5 0 vbench 0 sg13g2_buf_2
xbd6 d6 0 vbench 0 sg13g2_buf_2
xbd7 d7 0 vbench 0 sg13g2_buf_2
xbd8 d8 0 vbench 0 sg13g2_buf_2
xbd9 d9 0 vbench 0 sg13g2_buf_2
xbd10 d10 0 vbench 0 sg13g2_buf_2
xbd11 d11 0 vbench 0 sg13g2_buf_2
xbd12 d12 0 vbench 0 sg13g2_buf_2
xbd13 d13 0 vbench 0 sg13g2_buf_2
xbd14 d14 0 vbench 0 sg13g2_buf_2
xbd15 d15 0 vbench 0 sg13g2_buf_2

* macro
xdec clk a0 a1 a2 a3 ce we sleep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wr_en sae pre_n vddp 0 decoder
xarr bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 bla8 bla9 bla10 bla11 bla12 bla13 bla14 bla15
+ blba0 blba1 blba2 blba3 blba4 blba5 blba6 blba7 blba8 blba9 blba10 blba11 blba12 blba13 blba14 blba15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda_arr sramvss_arr 0 array
vmsram sramvss_arr sramvss 0
vmbl0 bl0 bla0 0
vmblb0 blb0 blba0 0
vmbl1 bl1 bla1 0
vmblb1 blb1 blba1 0
vmbl2 bl2 bla2 0
vmblb2 blb2 blba2 0
vmbl3 bl3 bla3 0
vmblb3 blb3 blba3 0
vmbl4 bl4 bla4 0
vmblb4 blb4 blba4 0
vmbl5 bl5 bla5 0
vmblb5 blb5 blba5 0
vmbl6 bl6 bla6 0
vmblb6 blb6 blba6 0
vmbl7 bl7 bla7 0
vmblb7 blb7 blba7 0
vmbl8 bl8 bla8 0
vmblb8 blb8 blba8 0
vmbl9 bl9 bla9 0
vmblb9 blb9 blba9 0
vmbl10 bl10 bla10 0
vmblb10 blb10 blba10 0
vmbl11 bl11 bla11 0
vmblb11 blb11 blba11 0
vmbl12 bl12 bla12 0
vmblb12 blb12 blba12 0
vmbl13 bl13 bla13 0
vmblb13 blb13 blba13 0
vmbl14 bl14 bla14 0
vmblb14 blb14 blba14 0
vmbl15 bl15 bla15 0
vmblb15 blb15 blba15 0
xcol0 bl0 blb0 d0 pre_n wr_en vddp 0 column
xcol1 bl1 blb1 d1 pre_n wr_en vddp 0 column
xcol2 bl2 blb2 d2 pre_n wr_en vddp 0 column
xcol3 bl3 blb3 d3 pre_n wr_en vddp 0 column
xcol4 bl4 blb4 d4 pre_n wr_en vddp 0 column
xcol5 bl5 blb5 d5 pre_n wr_en vddp 0 column
xcol6 bl6 blb6 d6 pre_n wr_en vddp 0 column
xcol7 bl7 blb7 d7 pre_n wr_en vddp 0 column
xcol8 bl8 blb8 d8 pre_n wr_en vddp 0 column
xcol9 bl9 blb9 d9 pre_n wr_en vddp 0 column
xcol10 bl10 blb10 d10 pre_n wr_en vddp 0 column
xcol11 bl11 blb11 d11 pre_n wr_en vddp 0 column
xcol12 bl12 blb12 d12 pre_n wr_en vddp 0 column
xcol13 bl13 blb13 d13 pre_n wr_en vddp 0 column
xcol14 bl14 blb14 d14 pre_n wr_en vddp 0 column
xcol15 bl15 blb15 d15 pre_n wr_en vddp 0 column
xsa0 bl0 blb0 sae q0 vddp 0 sense
xsa1 bl1 blb1 sae q1 vddp 0 sense
xsa2 bl2 blb2 sae q2 vddp 0 sense
xsa3 bl3 blb3 sae q3 vddp 0 sense
xsa4 bl4 blb4 sae q4 vddp 0 sense
xsa5 bl5 blb5 sae q5 vddp 0 sense
xsa6 bl6 blb6 sae q6 vddp 0 sense
xsa7 bl7 blb7 sae q7 vddp 0 sense
xsa8 bl8 blb8 sae q8 vddp 0 sense
xsa9 bl9 blb9 sae q9 vddp 0 sense
xsa10 bl10 blb10 sae q10 vddp 0 sense
xsa11 bl11 blb11 sae q11 vddp 0 sense
xsa12 bl12 blb12 sae q12 vddp 0 sense
xsa13 bl13 blb13 sae q13 vddp 0 sense
xsa14 bl14 blb14 sae q14 vddp 0 sense
xsa15 bl15 blb15 sae q15 vddp 0 sense
xbias sleep sramvss bias_ok vdd_gen vdda_gen 0 biasgen
cw_wr_en wr_en 0 9f
cw_sae sae 0 9f
cw_pre_n pre_n 0 9f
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

* checkerboard set at the start of the ramp
* The high node starts 0.3 V up, so each cell comes up in its state as the
* supply ramps.
.ic v(xarr.xr0.xc0.q)=0.3 v(xarr.xr0.xc0.qb)=0 v(xarr.xr0.xc1.qb)=0.3 v(xarr.xr0.xc1.q)=0 v(xarr.xr0.xc2.q)=0.3 v(xarr.xr0.xc2.qb)=0 v(xarr.xr0.xc3.qb)=0.3 v(xarr.xr0.xc3.q)=0 v(xarr.xr0.xc4.q)=0.3 v(xarr.xr0.xc4.qb)=0 v(xarr.xr0.xc5.qb)=0.3 v(xarr.xr0.xc5.q)=0 v(xarr.xr0.xc6.q)=0.3 v(xarr.xr0.xc6.qb)=0 v(xarr.xr0.xc7.qb)=0.3 v(xarr.xr0.xc7.q)=0 v(xarr.xr0.xc8.q)=0.3 v(xarr.xr0.xc8.qb)=0 v(xarr.xr0.xc9.qb)=0.3 v(xarr.xr0.xc9.q)=0 v(xarr.xr0.xc10.q)=0.3 v(xarr.xr0.xc10.qb)=0 v(xarr.xr0.xc11.qb)=0.3 v(xarr.xr0.xc11.q)=0 v(xarr.xr0.xc12.q)=0.3 v(xarr.xr0.xc12.qb)=0 v(xarr.xr0.xc13.qb)=0.3 v(xarr.xr0.xc13.q)=0 v(xarr.xr0.xc14.q)=0.3 v(xarr.xr0.xc14.qb)=0 v(xarr.xr0.xc15.qb)=0.3 v(xarr.xr0.xc15.q)=0
.ic v(xarr.xr1.xc0.qb)=0.3 v(xarr.xr1.xc0.q)=0 v(xarr.xr1.xc1.q)=0.3 v(xarr.xr1.xc1.qb)=0 v(xarr.xr1.xc2.qb)=0.3 v(xarr.xr1.xc2.q)=0 v(xarr.xr1.xc3.q)=0.3 v(xarr.xr1.xc3.qb)=0 v(xarr.xr1.xc4.qb)=0.3 v(xarr.xr1.xc4.q)=0 v(xarr.xr1.xc5.q)=0.3 v(xarr.xr1.xc5.qb)=0 v(xarr.xr1.xc6.qb)=0.3 v(xarr.xr1.xc6.q)=0 v(xarr.xr1.xc7.q)=0.3 v(xarr.xr1.xc7.qb)=0 v(xarr.xr1.xc8.qb)=0.3 v(xarr.xr1.xc8.q)=0 v(xarr.xr1.xc9.q)=0.3 v(xarr.xr1.xc9.qb)=0 v(xarr.xr1.xc10.qb)=0.3 v(xarr.xr1.xc10.q)=0 v(xarr.xr1.xc11.q)=0.3 v(xarr.xr1.xc11.qb)=0 v(xarr.xr1.xc12.qb)=0.3 v(xarr.xr1.xc12.q)=0 v(xarr.xr1.xc13.q)=0.3 v(xarr.xr1.xc13.qb)=0 v(xarr.xr1.xc14.qb)=0.3 v(xarr.xr1.xc14.q)=0 v(xarr.xr1.xc15.q)=0.3 v(xarr.xr1.xc15.qb)=0
.ic v(xarr.xr2.xc0.q)=0.3 v(xarr.xr2.xc0.qb)=0 v(xarr.xr2.xc1.qb)=0.3 v(xarr.xr2.xc1.q)=0 v(xarr.xr2.xc2.q)=0.3 v(xarr.xr2.xc2.qb)=0 v(xarr.xr2.xc3.qb)=0.3 v(xarr.xr2.xc3.q)=0 v(xarr.xr2.xc4.q)=0.3 v(xarr.xr2.xc4.qb)=0 v(xarr.xr2.xc5.qb)=0.3 v(xarr.xr2.xc5.q)=0 v(xarr.xr2.xc6.q)=0.3 v(xarr.xr2.xc6.qb)=0 v(xarr.xr2.xc7.qb)=0.3 v(xarr.xr2.xc7.q)=0 v(xarr.xr2.xc8.q)=0.3 v(xarr.xr2.xc8.qb)=0 v(xarr.xr2.xc9.qb)=0.3 v(xarr.xr2.xc9.q)=0 v(xarr.xr2.xc10.q)=0.3 v(xarr.xr2.xc10.qb)=0 v(xarr.xr2.xc11.qb)=0.3 v(xarr.xr2.xc11.q)=0 v(xarr.xr2.xc12.q)=0.3 v(xarr.xr2.xc12.qb)=0 v(xarr.xr2.xc13.qb)=0.3 v(xarr.xr2.xc13.q)=0 v(xarr.xr2.xc14.q)=0.3 v(xarr.xr2.xc14.qb)=0 v(xarr.xr2.xc15.qb)=0.3 v(xarr.xr2.xc15.q)=0
.ic v(xarr.xr3.xc0.qb)=0.3 v(xarr.xr3.xc0.q)=0 v(xarr.xr3.xc1.q)=0.3 v(xarr.xr3.xc1.qb)=0 v(xarr.xr3.xc2.qb)=0.3 v(xarr.xr3.xc2.q)=0 v(xarr.xr3.xc3.q)=0.3 v(xarr.xr3.xc3.qb)=0 v(xarr.xr3.xc4.qb)=0.3 v(xarr.xr3.xc4.q)=0 v(xarr.xr3.xc5.q)=0.3 v(xarr.xr3.xc5.qb)=0 v(xarr.xr3.xc6.qb)=0.3 v(xarr.xr3.xc6.q)=0 v(xarr.xr3.xc7.q)=0.3 v(xarr.xr3.xc7.qb)=0 v(xarr.xr3.xc8.qb)=0.3 v(xarr.xr3.xc8.q)=0 v(xarr.xr3.xc9.q)=0.3 v(xarr.xr3.xc9.qb)=0 v(xarr.xr3.xc10.qb)=0.3 v(xarr.xr3.xc10.q)=0 v(xarr.xr3.xc11.q)=0.3 v(xarr.xr3.xc11.qb)=0 v(xarr.xr3.xc12.qb)=0.3 v(xarr.xr3.xc12.q)=0 v(xarr.xr3.xc13.q)=0.3 v(xarr.xr3.xc13.qb)=0 v(xarr.xr3.xc14.qb)=0.3 v(xarr.xr3.xc14.q)=0 v(xarr.xr3.xc15.q)=0.3 v(xarr.xr3.xc15.qb)=0
.ic v(xarr.xr4.xc0.q)=0.3 v(xarr.xr4.xc0.qb)=0 v(xarr.xr4.xc1.qb)=0.3 v(xarr.xr4.xc1.q)=0 v(xarr.xr4.xc2.q)=0.3 v(xarr.xr4.xc2.qb)=0 v(xarr.xr4.xc3.qb)=0.3 v(xarr.xr4.xc3.q)=0 v(xarr.xr4.xc4.q)=0.3 v(xarr.xr4.xc4.qb)=0 v(xarr.xr4.xc5.qb)=0.3 v(xarr.xr4.xc5.q)=0 v(xarr.xr4.xc6.q)=0.3 v(xarr.xr4.xc6.qb)=0 v(xarr.xr4.xc7.qb)=0.3 v(xarr.xr4.xc7.q)=0 v(xarr.xr4.xc8.q)=0.3 v(xarr.xr4.xc8.qb)=0 v(xarr.xr4.xc9.qb)=0.3 v(xarr.xr4.xc9.q)=0 v(xarr.xr4.xc10.q)=0.3 v(xarr.xr4.xc10.qb)=0 v(xarr.xr4.xc11.qb)=0.3 v(xarr.xr4.xc11.q)=0 v(xarr.xr4.xc12.q)=0.3 v(xarr.xr4.xc12.qb)=0 v(xarr.xr4.xc13.qb)=0.3 v(xarr.xr4.xc13.q)=0 v(xarr.xr4.xc14.q)=0.3 v(xarr.xr4.xc14.qb)=0 v(xarr.xr4.xc15.qb)=0.3 v(xarr.xr4.xc15.q)=0
.ic v(xarr.xr5.xc0.qb)=0.3 v(xarr.xr5.xc0.q)=0 v(xarr.xr5.xc1.q)=0.3 v(xarr.xr5.xc1.qb)=0 v(xarr.xr5.xc2.qb)=0.3 v(xarr.xr5.xc2.q)=0 v(xarr.xr5.xc3.q)=0.3 v(xarr.xr5.xc3.qb)=0 v(xarr.xr5.xc4.qb)=0.3 v(xarr.xr5.xc4.q)=0 v(xarr.xr5.xc5.q)=0.3 v(xarr.xr5.xc5.qb)=0 v(xarr.xr5.xc6.qb)=0.3 v(xarr.xr5.xc6.q)=0 v(xarr.xr5.xc7.q)=0.3 v(xarr.xr5.xc7.qb)=0 v(xarr.xr5.xc8.qb)=0.3 v(xarr.xr5.xc8.q)=0 v(xarr.xr5.xc9.q)=0.3 v(xarr.xr5.xc9.qb)=0 v(xarr.xr5.xc10.qb)=0.3 v(xarr.xr5.xc10.q)=0 v(xarr.xr5.xc11.q)=0.3 v(xarr.xr5.xc11.qb)=0 v(xarr.xr5.xc12.qb)=0.3 v(xarr.xr5.xc12.q)=0 v(xarr.xr5.xc13.q)=0.3 v(xarr.xr5.xc13.qb)=0 v(xarr.xr5.xc14.qb)=0.3 v(xarr.xr5.xc14.q)=0 v(xarr.xr5.xc15.q)=0.3 v(xarr.xr5.xc15.qb)=0
.ic v(xarr.xr6.xc0.q)=0.3 v(xarr.xr6.xc0.qb)=0 v(xarr.xr6.xc1.qb)=0.3 v(xarr.xr6.xc1.q)=0 v(xarr.xr6.xc2.q)=0.3 v(xarr.xr6.xc2.qb)=0 v(xarr.xr6.xc3.qb)=0.3 v(xarr.xr6.xc3.q)=0 v(xarr.xr6.xc4.q)=0.3 v(xarr.xr6.xc4.qb)=0 v(xarr.xr6.xc5.qb)=0.3 v(xarr.xr6.xc5.q)=0 v(xarr.xr6.xc6.q)=0.3 v(xarr.xr6.xc6.qb)=0 v(xarr.xr6.xc7.qb)=0.3 v(xarr.xr6.xc7.q)=0 v(xarr.xr6.xc8.q)=0.3 v(xarr.xr6.xc8.qb)=0 v(xarr.xr6.xc9.qb)=0.3 v(xarr.xr6.xc9.q)=0 v(xarr.xr6.xc10.q)=0.3 v(xarr.xr6.xc10.qb)=0 v(xarr.xr6.xc11.qb)=0.3 v(xarr.xr6.xc11.q)=0 v(xarr.xr6.xc12.q)=0.3 v(xarr.xr6.xc12.qb)=0 v(xarr.xr6.xc13.qb)=0.3 v(xarr.xr6.xc13.q)=0 v(xarr.xr6.xc14.q)=0.3 v(xarr.xr6.xc14.qb)=0 v(xarr.xr6.xc15.qb)=0.3 v(xarr.xr6.xc15.q)=0
.ic v(xarr.xr7.xc0.qb)=0.3 v(xarr.xr7.xc0.q)=0 v(xarr.xr7.xc1.q)=0.3 v(xarr.xr7.xc1.qb)=0 v(xarr.xr7.xc2.qb)=0.3 v(xarr.xr7.xc2.q)=0 v(xarr.xr7.xc3.q)=0.3 v(xarr.xr7.xc3.qb)=0 v(xarr.xr7.xc4.qb)=0.3 v(xarr.xr7.xc4.q)=0 v(xarr.xr7.xc5.q)=0.3 v(xarr.xr7.xc5.qb)=0 v(xarr.xr7.xc6.qb)=0.3 v(xarr.xr7.xc6.q)=0 v(xarr.xr7.xc7.q)=0.3 v(xarr.xr7.xc7.qb)=0 v(xarr.xr7.xc8.qb)=0.3 v(xarr.xr7.xc8.q)=0 v(xarr.xr7.xc9.q)=0.3 v(xarr.xr7.xc9.qb)=0 v(xarr.xr7.xc10.qb)=0.3 v(xarr.xr7.xc10.q)=0 v(xarr.xr7.xc11.q)=0.3 v(xarr.xr7.xc11.qb)=0 v(xarr.xr7.xc12.qb)=0.3 v(xarr.xr7.xc12.q)=0 v(xarr.xr7.xc13.q)=0.3 v(xarr.xr7.xc13.qb)=0 v(xarr.xr7.xc14.qb)=0.3 v(xarr.xr7.xc14.q)=0 v(xarr.xr7.xc15.q)=0.3 v(xarr.xr7.xc15.qb)=0
.ic v(xarr.xr8.xc0.q)=0.3 v(xarr.xr8.xc0.qb)=0 v(xarr.xr8.xc1.qb)=0.3 v(xarr.xr8.xc1.q)=0 v(xarr.xr8.xc2.q)=0.3 v(xarr.xr8.xc2.qb)=0 v(xarr.xr8.xc3.qb)=0.3 v(xarr.xr8.xc3.q)=0 v(xarr.xr8.xc4.q)=0.3 v(xarr.xr8.xc4.qb)=0 v(xarr.xr8.xc5.qb)=0.3 v(xarr.xr8.xc5.q)=0 v(xarr.xr8.xc6.q)=0.3 v(xarr.xr8.xc6.qb)=0 v(xarr.xr8.xc7.qb)=0.3 v(xarr.xr8.xc7.q)=0 v(xarr.xr8.xc8.q)=0.3 v(xarr.xr8.xc8.qb)=0 v(xarr.xr8.xc9.qb)=0.3 v(xarr.xr8.xc9.q)=0 v(xarr.xr8.xc10.q)=0.3 v(xarr.xr8.xc10.qb)=0 v(xarr.xr8.xc11.qb)=0.3 v(xarr.xr8.xc11.q)=0 v(xarr.xr8.xc12.q)=0.3 v(xarr.xr8.xc12.qb)=0 v(xarr.xr8.xc13.qb)=0.3 v(xarr.xr8.xc13.q)=0 v(xarr.xr8.xc14.q)=0.3 v(xarr.xr8.xc14.qb)=0 v(xarr.xr8.xc15.qb)=0.3 v(xarr.xr8.xc15.q)=0
.ic v(xarr.xr9.xc0.qb)=0.3 v(xarr.xr9.xc0.q)=0 v(xarr.xr9.xc1.q)=0.3 v(xarr.xr9.xc1.qb)=0 v(xarr.xr9.xc2.qb)=0.3 v(xarr.xr9.xc2.q)=0 v(xarr.xr9.xc3.q)=0.3 v(xarr.xr9.xc3.qb)=0 v(xarr.xr9.xc4.qb)=0.3 v(xarr.xr9.xc4.q)=0 v(xarr.xr9.xc5.q)=0.3 v(xarr.xr9.xc5.qb)=0 v(xarr.xr9.xc6.qb)=0.3 v(xarr.xr9.xc6.q)=0 v(xarr.xr9.xc7.q)=0.3 v(xarr.xr9.xc7.qb)=0 v(xarr.xr9.xc8.qb)=0.3 v(xarr.xr9.xc8.q)=0 v(xarr.xr9.xc9.q)=0.3 v(xarr.xr9.xc9.qb)=0 v(xarr.xr9.xc10.qb)=0.3 v(xarr.xr9.xc10.q)=0 v(xarr.xr9.xc11.q)=0.3 v(xarr.xr9.xc11.qb)=0 v(xarr.xr9.xc12.qb)=0.3 v(xarr.xr9.xc12.q)=0 v(xarr.xr9.xc13.q)=0.3 v(xarr.xr9.xc13.qb)=0 v(xarr.xr9.xc14.qb)=0.3 v(xarr.xr9.xc14.q)=0 v(xarr.xr9.xc15.q)=0.3 v(xarr.xr9.xc15.qb)=0
.ic v(xarr.xr10.xc0.q)=0.3 v(xarr.xr10.xc0.qb)=0 v(xarr.xr10.xc1.qb)=0.3 v(xarr.xr10.xc1.q)=0 v(xarr.xr10.xc2.q)=0.3 v(xarr.xr10.xc2.qb)=0 v(xarr.xr10.xc3.qb)=0.3 v(xarr.xr10.xc3.q)=0 v(xarr.xr10.xc4.q)=0.3 v(xarr.xr10.xc4.qb)=0 v(xarr.xr10.xc5.qb)=0.3 v(xarr.xr10.xc5.q)=0 v(xarr.xr10.xc6.q)=0.3 v(xarr.xr10.xc6.qb)=0 v(xarr.xr10.xc7.qb)=0.3 v(xarr.xr10.xc7.q)=0 v(xarr.xr10.xc8.q)=0.3 v(xarr.xr10.xc8.qb)=0 v(xarr.xr10.xc9.qb)=0.3 v(xarr.xr10.xc9.q)=0 v(xarr.xr10.xc10.q)=0.3 v(xarr.xr10.xc10.qb)=0 v(xarr.xr10.xc11.qb)=0.3 v(xarr.xr10.xc11.q)=0 v(xarr.xr10.xc12.q)=0.3 v(xarr.xr10.xc12.qb)=0 v(xarr.xr10.xc13.qb)=0.3 v(xarr.xr10.xc13.q)=0 v(xarr.xr10.xc14.q)=0.3 v(xarr.xr10.xc14.qb)=0 v(xarr.xr10.xc15.qb)=0.3 v(xarr.xr10.xc15.q)=0
.ic v(xarr.xr11.xc0.qb)=0.3 v(xarr.xr11.xc0.q)=0 v(xarr.xr11.xc1.q)=0.3 v(xarr.xr11.xc1.qb)=0 v(xarr.xr11.xc2.qb)=0.3 v(xarr.xr11.xc2.q)=0 v(xarr.xr11.xc3.q)=0.3 v(xarr.xr11.xc3.qb)=0 v(xarr.xr11.xc4.qb)=0.3 v(xarr.xr11.xc4.q)=0 v(xarr.xr11.xc5.q)=0.3 v(xarr.xr11.xc5.qb)=0 v(xarr.xr11.xc6.qb)=0.3 v(xarr.xr11.xc6.q)=0 v(xarr.xr11.xc7.q)=0.3 v(xarr.xr11.xc7.qb)=0 v(xarr.xr11.xc8.qb)=0.3 v(xarr.xr11.xc8.q)=0 v(xarr.xr11.xc9.q)=0.3 v(xarr.xr11.xc9.qb)=0 v(xarr.xr11.xc10.qb)=0.3 v(xarr.xr11.xc10.q)=0 v(xarr.xr11.xc11.q)=0.3 v(xarr.xr11.xc11.qb)=0 v(xarr.xr11.xc12.qb)=0.3 v(xarr.xr11.xc12.q)=0 v(xarr.xr11.xc13.q)=0.3 v(xarr.xr11.xc13.qb)=0 v(xarr.xr11.xc14.qb)=0.3 v(xarr.xr11.xc14.q)=0 v(xarr.xr11.xc15.q)=0.3 v(xarr.xr11.xc15.qb)=0
.ic v(xarr.xr12.xc0.q)=0.3 v(xarr.xr12.xc0.qb)=0 v(xarr.xr12.xc1.qb)=0.3 v(xarr.xr12.xc1.q)=0 v(xarr.xr12.xc2.q)=0.3 v(xarr.xr12.xc2.qb)=0 v(xarr.xr12.xc3.qb)=0.3 v(xarr.xr12.xc3.q)=0 v(xarr.xr12.xc4.q)=0.3 v(xarr.xr12.xc4.qb)=0 v(xarr.xr12.xc5.qb)=0.3 v(xarr.xr12.xc5.q)=0 v(xarr.xr12.xc6.q)=0.3 v(xarr.xr12.xc6.qb)=0 v(xarr.xr12.xc7.qb)=0.3 v(xarr.xr12.xc7.q)=0 v(xarr.xr12.xc8.q)=0.3 v(xarr.xr12.xc8.qb)=0 v(xarr.xr12.xc9.qb)=0.3 v(xarr.xr12.xc9.q)=0 v(xarr.xr12.xc10.q)=0.3 v(xarr.xr12.xc10.qb)=0 v(xarr.xr12.xc11.qb)=0.3 v(xarr.xr12.xc11.q)=0 v(xarr.xr12.xc12.q)=0.3 v(xarr.xr12.xc12.qb)=0 v(xarr.xr12.xc13.qb)=0.3 v(xarr.xr12.xc13.q)=0 v(xarr.xr12.xc14.q)=0.3 v(xarr.xr12.xc14.qb)=0 v(xarr.xr12.xc15.qb)=0.3 v(xarr.xr12.xc15.q)=0
.ic v(xarr.xr13.xc0.qb)=0.3 v(xarr.xr13.xc0.q)=0 v(xarr.xr13.xc1.q)=0.3 v(xarr.xr13.xc1.qb)=0 v(xarr.xr13.xc2.qb)=0.3 v(xarr.xr13.xc2.q)=0 v(xarr.xr13.xc3.q)=0.3 v(xarr.xr13.xc3.qb)=0 v(xarr.xr13.xc4.qb)=0.3 v(xarr.xr13.xc4.q)=0 v(xarr.xr13.xc5.q)=0.3 v(xarr.xr13.xc5.qb)=0 v(xarr.xr13.xc6.qb)=0.3 v(xarr.xr13.xc6.q)=0 v(xarr.xr13.xc7.q)=0.3 v(xarr.xr13.xc7.qb)=0 v(xarr.xr13.xc8.qb)=0.3 v(xarr.xr13.xc8.q)=0 v(xarr.xr13.xc9.q)=0.3 v(xarr.xr13.xc9.qb)=0 v(xarr.xr13.xc10.qb)=0.3 v(xarr.xr13.xc10.q)=0 v(xarr.xr13.xc11.q)=0.3 v(xarr.xr13.xc11.qb)=0 v(xarr.xr13.xc12.qb)=0.3 v(xarr.xr13.xc12.q)=0 v(xarr.xr13.xc13.q)=0.3 v(xarr.xr13.xc13.qb)=0 v(xarr.xr13.xc14.qb)=0.3 v(xarr.xr13.xc14.q)=0 v(xarr.xr13.xc15.q)=0.3 v(xarr.xr13.xc15.qb)=0
.ic v(xarr.xr14.xc0.q)=0.3 v(xarr.xr14.xc0.qb)=0 v(xarr.xr14.xc1.qb)=0.3 v(xarr.xr14.xc1.q)=0 v(xarr.xr14.xc2.q)=0.3 v(xarr.xr14.xc2.qb)=0 v(xarr.xr14.xc3.qb)=0.3 v(xarr.xr14.xc3.q)=0 v(xarr.xr14.xc4.q)=0.3 v(xarr.xr14.xc4.qb)=0 v(xarr.xr14.xc5.qb)=0.3 v(xarr.xr14.xc5.q)=0 v(xarr.xr14.xc6.q)=0.3 v(xarr.xr14.xc6.qb)=0 v(xarr.xr14.xc7.qb)=0.3 v(xarr.xr14.xc7.q)=0 v(xarr.xr14.xc8.q)=0.3 v(xarr.xr14.xc8.qb)=0 v(xarr.xr14.xc9.qb)=0.3 v(xarr.xr14.xc9.q)=0 v(xarr.xr14.xc10.q)=0.3 v(xarr.xr14.xc10.qb)=0 v(xarr.xr14.xc11.qb)=0.3 v(xarr.xr14.xc11.q)=0 v(xarr.xr14.xc12.q)=0.3 v(xarr.xr14.xc12.qb)=0 v(xarr.xr14.xc13.qb)=0.3 v(xarr.xr14.xc13.q)=0 v(xarr.xr14.xc14.q)=0.3 v(xarr.xr14.xc14.qb)=0 v(xarr.xr14.xc15.qb)=0.3 v(xarr.xr14.xc15.q)=0
.ic v(xarr.xr15.xc0.qb)=0.3 v(xarr.xr15.xc0.q)=0 v(xarr.xr15.xc1.q)=0.3 v(xarr.xr15.xc1.qb)=0 v(xarr.xr15.xc2.qb)=0.3 v(xarr.xr15.xc2.q)=0 v(xarr.xr15.xc3.q)=0.3 v(xarr.xr15.xc3.qb)=0 v(xarr.xr15.xc4.qb)=0.3 v(xarr.xr15.xc4.q)=0 v(xarr.xr15.xc5.q)=0.3 v(xarr.xr15.xc5.qb)=0 v(xarr.xr15.xc6.qb)=0.3 v(xarr.xr15.xc6.q)=0 v(xarr.xr15.xc7.q)=0.3 v(xarr.xr15.xc7.qb)=0 v(xarr.xr15.xc8.qb)=0.3 v(xarr.xr15.xc8.q)=0 v(xarr.xr15.xc9.q)=0.3 v(xarr.xr15.xc9.qb)=0 v(xarr.xr15.xc10.qb)=0.3 v(xarr.xr15.xc10.q)=0 v(xarr.xr15.xc11.q)=0.3 v(xarr.xr15.xc11.qb)=0 v(xarr.xr15.xc12.qb)=0.3 v(xarr.xr15.xc12.q)=0 v(xarr.xr15.xc13.q)=0.3 v(xarr.xr15.xc13.qb)=0 v(xarr.xr15.xc14.qb)=0.3 v(xarr.xr15.xc14.q)=0 v(xarr.xr15.xc15.q)=0.3 v(xarr.xr15.xc15.qb)=0

* settling detector
* settle is 1 while sleep and bias_ok are high, the power-up timer is within
* 20 mV of vdd and SramVSS moves by less than 10 V/s (1 mV in 100 us). Its
* 100 us average must reach 0.9, so a turning point can't end the dwell.
* Sleep is raised before bias_ok here, which the controller never does, and
* until the timer reaches the rail its inverter draws microamperes from vdd.
bsettle settle 0 v = (v(sleep) > 0.5 * v(vdd)) * (v(bias_ok) > 0.5 * v(vdd)) * (v(vdd) - v(xbias.timer) < 0.02)
+ * (abs(ddt(v(sramvss))) < 10)
rsettle settle settled 100meg
csettle settled 0 1p

.control
set wr_singlescale
set wr_vecnames
let bitlines = 0

* first run: ramp, idle awake from 10 to 60 us, then asleep until settled
save v(settled) v(sleep)
stop when v(settled) > 0.9
tran 50n 20m 0 20u uic
let n = length(time) - 1
let dwell_end = time[n]
let dwell_us = 1e6 * (dwell_end - 60.1u)
let settled_flag = v(settled)[n]
let clock_start = dwell_end + 5n
let run_end = clock_start + 60n
print dwell_us
set dwell_end = "$&dwell_end"
set settled_flag = "$&settled_flag"
set clock_start = "$&clock_start"
set run_end = "$&run_end"

* second run: the same up to the end of the dwell, then six clock cycles
delete all
alter @vclk[pulse] = [ 0 $&supply $clock_start 100p 100p 4.9n 10n ]
save v(vdd) v(sleep) v(sramvss) v(xbias.a1) v(xbias.a2) v(xbias.pa) v(xbias.na) v(xbias.g1) v(xbias.g2)
+ i(vmarr) i(vmgen) i(vmgenvdd) i(vper) i(vmsram) i(vmbl0) i(vmblb0) i(vmbl1) i(vmblb1) i(vmbl2) i(vmblb2) i(vmbl3) i(vmblb3) i(vmbl4) i(vmblb4) i(vmbl5) i(vmblb5) i(vmbl6) i(vmblb6) i(vmbl7) i(vmblb7) i(vmbl8) i(vmblb8) i(vmbl9) i(vmblb9) i(vmbl10) i(vmblb10) i(vmbl11) i(vmblb11) i(vmbl12) i(vmblb12) i(vmbl13) i(vmblb13) i(vmbl14) i(vmblb14) i(vmbl15) i(vmblb15)
+ @n.xbias.xfoot1.nsg13_lv_nmos[ids] v(xarr.xr0.xc0.q) v(xarr.xr0.xc0.qb) v(xarr.xr0.xc1.q) v(xarr.xr0.xc1.qb) v(xarr.xr0.xc2.q) v(xarr.xr0.xc2.qb) v(xarr.xr0.xc3.q) v(xarr.xr0.xc3.qb) v(xarr.xr0.xc4.q) v(xarr.xr0.xc4.qb) v(xarr.xr0.xc5.q) v(xarr.xr0.xc5.qb) v(xarr.xr0.xc6.q) v(xarr.xr0.xc6.qb) v(xarr.xr0.xc7.q) v(xarr.xr0.xc7.qb) v(xarr.xr0.xc8.q) v(xarr.xr0.xc8.qb) v(xarr.xr0.xc9.q) v(xarr.xr0.xc9.qb) v(xarr.xr0.xc10.q) v(xarr.xr0.xc10.qb) v(xarr.xr0.xc11.q) v(xarr.xr0.xc11.qb) v(xarr.xr0.xc12.q) v(xarr.xr0.xc12.qb) v(xarr.xr0.xc13.q) v(xarr.xr0.xc13.qb) v(xarr.xr0.xc14.q) v(xarr.xr0.xc14.qb) v(xarr.xr0.xc15.q) v(xarr.xr0.xc15.qb) v(xarr.xr1.xc0.q) v(xarr.xr1.xc0.qb) v(xarr.xr1.xc1.q) v(xarr.xr1.xc1.qb) v(xarr.xr1.xc2.q) v(xarr.xr1.xc2.qb) v(xarr.xr1.xc3.q) v(xarr.xr1.xc3.qb) v(xarr.xr1.xc4.q) v(xarr.xr1.xc4.qb) v(xarr.xr1.xc5.q) v(xarr.xr1.xc5.qb) v(xarr.xr1.xc6.q) v(xarr.xr1.xc6.qb) v(xarr.xr1.xc7.q) v(xarr.xr1.xc7.qb) v(xarr.xr1.xc8.q) v(xarr.xr1.xc8.qb) v(xarr.xr1.xc9.q) v(xarr.xr1.xc9.qb) v(xarr.xr1.xc10.q) v(xarr.xr1.xc10.qb) v(xarr.xr1.xc11.q) v(xarr.xr1.xc11.qb) v(xarr.xr1.xc12.q) v(xarr.xr1.xc12.qb) v(xarr.xr1.xc13.q) v(xarr.xr1.xc13.qb) v(xarr.xr1.xc14.q) v(xarr.xr1.xc14.qb) v(xarr.xr1.xc15.q) v(xarr.xr1.xc15.qb) v(xarr.xr2.xc0.q) v(xarr.xr2.xc0.qb) v(xarr.xr2.xc1.q) v(xarr.xr2.xc1.qb) v(xarr.xr2.xc2.q) v(xarr.xr2.xc2.qb) v(xarr.xr2.xc3.q) v(xarr.xr2.xc3.qb) v(xarr.xr2.xc4.q) v(xarr.xr2.xc4.qb) v(xarr.xr2.xc5.q) v(xarr.xr2.xc5.qb) v(xarr.xr2.xc6.q) v(xarr.xr2.xc6.qb) v(xarr.xr2.xc7.q) v(xarr.xr2.xc7.qb) v(xarr.xr2.xc8.q) v(xarr.xr2.xc8.qb) v(xarr.xr2.xc9.q) v(xarr.xr2.xc9.qb) v(xarr.xr2.xc10.q) v(xarr.xr2.xc10.qb) v(xarr.xr2.xc11.q) v(xarr.xr2.xc11.qb) v(xarr.xr2.xc12.q) v(xarr.xr2.xc12.qb) v(xarr.xr2.xc13.q) v(xarr.xr2.xc13.qb) v(xarr.xr2.xc14.q) v(xarr.xr2.xc14.qb) v(xarr.xr2.xc15.q) v(xarr.xr2.xc15.qb) v(xarr.xr3.xc0.q) v(xarr.xr3.xc0.qb) v(xarr.xr3.xc1.q) v(xarr.xr3.xc1.qb) v(xarr.xr3.xc2.q) v(xarr.xr3.xc2.qb) v(xarr.xr3.xc3.q) v(xarr.xr3.xc3.qb) v(xarr.xr3.xc4.q) v(xarr.xr3.xc4.qb) v(xarr.xr3.xc5.q) v(xarr.xr3.xc5.qb) v(xarr.xr3.xc6.q) v(xarr.xr3.xc6.qb) v(xarr.xr3.xc7.q) v(xarr.xr3.xc7.qb) v(xarr.xr3.xc8.q) v(xarr.xr3.xc8.qb) v(xarr.xr3.xc9.q) v(xarr.xr3.xc9.qb) v(xarr.xr3.xc10.q) v(xarr.xr3.xc10.qb) v(xarr.xr3.xc11.q) v(xarr.xr3.xc11.qb) v(xarr.xr3.xc12.q) v(xarr.xr3.xc12.qb) v(xarr.xr3.xc13.q) v(xarr.xr3.xc13.qb) v(xarr.xr3.xc14.q) v(xarr.xr3.xc14.qb) v(xarr.xr3.xc15.q) v(xarr.xr3.xc15.qb) v(xarr.xr4.xc0.q) v(xarr.xr4.xc0.qb) v(xarr.xr4.xc1.q) v(xarr.xr4.xc1.qb) v(xarr.xr4.xc2.q) v(xarr.xr4.xc2.qb) v(xarr.xr4.xc3.q) v(xarr.xr4.xc3.qb) v(xarr.xr4.xc4.q) v(xarr.xr4.xc4.qb) v(xarr.xr4.xc5.q) v(xarr.xr4.xc5.qb) v(xarr.xr4.xc6.q) v(xarr.xr4.xc6.qb) v(xarr.xr4.xc7.q) v(xarr.xr4.xc7.qb) v(xarr.xr4.xc8.q) v(xarr.xr4.xc8.qb) v(xarr.xr4.xc9.q) v(xarr.xr4.xc9.qb) v(xarr.xr4.xc10.q) v(xarr.xr4.xc10.qb) v(xarr.xr4.xc11.q) v(xarr.xr4.xc11.qb) v(xarr.xr4.xc12.q) v(xarr.xr4.xc12.qb) v(xarr.xr4.xc13.q) v(xarr.xr4.xc13.qb) v(xarr.xr4.xc14.q) v(xarr.xr4.xc14.qb) v(xarr.xr4.xc15.q) v(xarr.xr4.xc15.qb) v(xarr.xr5.xc0.q) v(xarr.xr5.xc0.qb) v(xarr.xr5.xc1.q) v(xarr.xr5.xc1.qb) v(xarr.xr5.xc2.q) v(xarr.xr5.xc2.qb) v(xarr.xr5.xc3.q) v(xarr.xr5.xc3.qb) v(xarr.xr5.xc4.q) v(xarr.xr5.xc4.qb) v(xarr.xr5.xc5.q) v(xarr.xr5.xc5.qb) v(xarr.xr5.xc6.q) v(xarr.xr5.xc6.qb) v(xarr.xr5.xc7.q) v(xarr.xr5.xc7.qb) v(xarr.xr5.xc8.q) v(xarr.xr5.xc8.qb) v(xarr.xr5.xc9.q) v(xarr.xr5.xc9.qb) v(xarr.xr5.xc10.q) v(xarr.xr5.xc10.qb) v(xarr.xr5.xc11.q) v(xarr.xr5.xc11.qb) v(xarr.xr5.xc12.q) v(xarr.xr5.xc12.qb) v(xarr.xr5.xc13.q) v(xarr.xr5.xc13.qb) v(xarr.xr5.xc14.q) v(xarr.xr5.xc14.qb) v(xarr.xr5.xc15.q) v(xarr.xr5.xc15.qb) v(xarr.xr6.xc0.q) v(xarr.xr6.xc0.qb) v(xarr.xr6.xc1.q) v(xarr.xr6.xc1.qb) v(xarr.xr6.xc2.q) v(xarr.xr6.xc2.qb) v(xarr.xr6.xc3.q) v(xarr.xr6.xc3.qb) v(xarr.xr6.xc4.q) v(xarr.xr6.xc4.qb) v(xarr.xr6.xc5.q) v(xarr.xr6.xc5.qb) v(xarr.xr6.xc6.q) v(xarr.xr6.xc6.qb) v(xarr.xr6.xc7.q) v(xarr.xr6.xc7.qb) v(xarr.xr6.xc8.q) v(xarr.xr6.xc8.qb) v(xarr.xr6.xc9.q) v(xarr.xr6.xc9.qb) v(xarr.xr6.xc10.q) v(xarr.xr6.xc10.qb) v(xarr.xr6.xc11.q) v(xarr.xr6.xc11.qb) v(xarr.xr6.xc12.q) v(xarr.xr6.xc12.qb) v(xarr.xr6.xc13.q) v(xarr.xr6.xc13.qb) v(xarr.xr6.xc14.q) v(xarr.xr6.xc14.qb) v(xarr.xr6.xc15.q) v(xarr.xr6.xc15.qb) v(xarr.xr7.xc0.q) v(xarr.xr7.xc0.qb) v(xarr.xr7.xc1.q) v(xarr.xr7.xc1.qb) v(xarr.xr7.xc2.q) v(xarr.xr7.xc2.qb) v(xarr.xr7.xc3.q) v(xarr.xr7.xc3.qb) v(xarr.xr7.xc4.q) v(xarr.xr7.xc4.qb) v(xarr.xr7.xc5.q) v(xarr.xr7.xc5.qb) v(xarr.xr7.xc6.q) v(xarr.xr7.xc6.qb) v(xarr.xr7.xc7.q) v(xarr.xr7.xc7.qb) v(xarr.xr7.xc8.q) v(xarr.xr7.xc8.qb) v(xarr.xr7.xc9.q) v(xarr.xr7.xc9.qb) v(xarr.xr7.xc10.q) v(xarr.xr7.xc10.qb) v(xarr.xr7.xc11.q) v(xarr.xr7.xc11.qb) v(xarr.xr7.xc12.q) v(xarr.xr7.xc12.qb) v(xarr.xr7.xc13.q) v(xarr.xr7.xc13.qb) v(xarr.xr7.xc14.q) v(xarr.xr7.xc14.qb) v(xarr.xr7.xc15.q) v(xarr.xr7.xc15.qb) v(xarr.xr8.xc0.q) v(xarr.xr8.xc0.qb) v(xarr.xr8.xc1.q) v(xarr.xr8.xc1.qb) v(xarr.xr8.xc2.q) v(xarr.xr8.xc2.qb) v(xarr.xr8.xc3.q) v(xarr.xr8.xc3.qb) v(xarr.xr8.xc4.q) v(xarr.xr8.xc4.qb) v(xarr.xr8.xc5.q) v(xarr.xr8.xc5.qb) v(xarr.xr8.xc6.q) v(xarr.xr8.xc6.qb) v(xarr.xr8.xc7.q) v(xarr.xr8.xc7.qb) v(xarr.xr8.xc8.q) v(xarr.xr8.xc8.qb) v(xarr.xr8.xc9.q) v(xarr.xr8.xc9.qb) v(xarr.xr8.xc10.q) v(xarr.xr8.xc10.qb) v(xarr.xr8.xc11.q) v(xarr.xr8.xc11.qb) v(xarr.xr8.xc12.q) v(xarr.xr8.xc12.qb) v(xarr.xr8.xc13.q) v(xarr.xr8.xc13.qb) v(xarr.xr8.xc14.q) v(xarr.xr8.xc14.qb) v(xarr.xr8.xc15.q) v(xarr.xr8.xc15.qb) v(xarr.xr9.xc0.q) v(xarr.xr9.xc0.qb) v(xarr.xr9.xc1.q) v(xarr.xr9.xc1.qb) v(xarr.xr9.xc2.q) v(xarr.xr9.xc2.qb) v(xarr.xr9.xc3.q) v(xarr.xr9.xc3.qb) v(xarr.xr9.xc4.q) v(xarr.xr9.xc4.qb) v(xarr.xr9.xc5.q) v(xarr.xr9.xc5.qb) v(xarr.xr9.xc6.q) v(xarr.xr9.xc6.qb) v(xarr.xr9.xc7.q) v(xarr.xr9.xc7.qb) v(xarr.xr9.xc8.q) v(xarr.xr9.xc8.qb) v(xarr.xr9.xc9.q) v(xarr.xr9.xc9.qb) v(xarr.xr9.xc10.q) v(xarr.xr9.xc10.qb) v(xarr.xr9.xc11.q) v(xarr.xr9.xc11.qb) v(xarr.xr9.xc12.q) v(xarr.xr9.xc12.qb) v(xarr.xr9.xc13.q) v(xarr.xr9.xc13.qb) v(xarr.xr9.xc14.q) v(xarr.xr9.xc14.qb) v(xarr.xr9.xc15.q) v(xarr.xr9.xc15.qb) v(xarr.xr10.xc0.q) v(xarr.xr10.xc0.qb) v(xarr.xr10.xc1.q) v(xarr.xr10.xc1.qb) v(xarr.xr10.xc2.q) v(xarr.xr10.xc2.qb) v(xarr.xr10.xc3.q) v(xarr.xr10.xc3.qb) v(xarr.xr10.xc4.q) v(xarr.xr10.xc4.qb) v(xarr.xr10.xc5.q) v(xarr.xr10.xc5.qb) v(xarr.xr10.xc6.q) v(xarr.xr10.xc6.qb) v(xarr.xr10.xc7.q) v(xarr.xr10.xc7.qb) v(xarr.xr10.xc8.q) v(xarr.xr10.xc8.qb) v(xarr.xr10.xc9.q) v(xarr.xr10.xc9.qb) v(xarr.xr10.xc10.q) v(xarr.xr10.xc10.qb) v(xarr.xr10.xc11.q) v(xarr.xr10.xc11.qb) v(xarr.xr10.xc12.q) v(xarr.xr10.xc12.qb) v(xarr.xr10.xc13.q) v(xarr.xr10.xc13.qb) v(xarr.xr10.xc14.q) v(xarr.xr10.xc14.qb) v(xarr.xr10.xc15.q) v(xarr.xr10.xc15.qb) v(xarr.xr11.xc0.q) v(xarr.xr11.xc0.qb) v(xarr.xr11.xc1.q) v(xarr.xr11.xc1.qb) v(xarr.xr11.xc2.q) v(xarr.xr11.xc2.qb) v(xarr.xr11.xc3.q) v(xarr.xr11.xc3.qb) v(xarr.xr11.xc4.q) v(xarr.xr11.xc4.qb) v(xarr.xr11.xc5.q) v(xarr.xr11.xc5.qb) v(xarr.xr11.xc6.q) v(xarr.xr11.xc6.qb) v(xarr.xr11.xc7.q) v(xarr.xr11.xc7.qb) v(xarr.xr11.xc8.q) v(xarr.xr11.xc8.qb) v(xarr.xr11.xc9.q) v(xarr.xr11.xc9.qb) v(xarr.xr11.xc10.q) v(xarr.xr11.xc10.qb) v(xarr.xr11.xc11.q) v(xarr.xr11.xc11.qb) v(xarr.xr11.xc12.q) v(xarr.xr11.xc12.qb) v(xarr.xr11.xc13.q) v(xarr.xr11.xc13.qb) v(xarr.xr11.xc14.q) v(xarr.xr11.xc14.qb) v(xarr.xr11.xc15.q) v(xarr.xr11.xc15.qb) v(xarr.xr12.xc0.q) v(xarr.xr12.xc0.qb) v(xarr.xr12.xc1.q) v(xarr.xr12.xc1.qb) v(xarr.xr12.xc2.q) v(xarr.xr12.xc2.qb) v(xarr.xr12.xc3.q) v(xarr.xr12.xc3.qb) v(xarr.xr12.xc4.q) v(xarr.xr12.xc4.qb) v(xarr.xr12.xc5.q) v(xarr.xr12.xc5.qb) v(xarr.xr12.xc6.q) v(xarr.xr12.xc6.qb) v(xarr.xr12.xc7.q) v(xarr.xr12.xc7.qb) v(xarr.xr12.xc8.q) v(xarr.xr12.xc8.qb) v(xarr.xr12.xc9.q) v(xarr.xr12.xc9.qb) v(xarr.xr12.xc10.q) v(xarr.xr12.xc10.qb) v(xarr.xr12.xc11.q) v(xarr.xr12.xc11.qb) v(xarr.xr12.xc12.q) v(xarr.xr12.xc12.qb) v(xarr.xr12.xc13.q) v(xarr.xr12.xc13.qb) v(xarr.xr12.xc14.q) v(xarr.xr12.xc14.qb) v(xarr.xr12.xc15.q) v(xarr.xr12.xc15.qb) v(xarr.xr13.xc0.q) v(xarr.xr13.xc0.qb) v(xarr.xr13.xc1.q) v(xarr.xr13.xc1.qb) v(xarr.xr13.xc2.q) v(xarr.xr13.xc2.qb) v(xarr.xr13.xc3.q) v(xarr.xr13.xc3.qb) v(xarr.xr13.xc4.q) v(xarr.xr13.xc4.qb) v(xarr.xr13.xc5.q) v(xarr.xr13.xc5.qb) v(xarr.xr13.xc6.q) v(xarr.xr13.xc6.qb) v(xarr.xr13.xc7.q) v(xarr.xr13.xc7.qb) v(xarr.xr13.xc8.q) v(xarr.xr13.xc8.qb) v(xarr.xr13.xc9.q) v(xarr.xr13.xc9.qb) v(xarr.xr13.xc10.q) v(xarr.xr13.xc10.qb) v(xarr.xr13.xc11.q) v(xarr.xr13.xc11.qb) v(xarr.xr13.xc12.q) v(xarr.xr13.xc12.qb) v(xarr.xr13.xc13.q) v(xarr.xr13.xc13.qb) v(xarr.xr13.xc14.q) v(xarr.xr13.xc14.qb) v(xarr.xr13.xc15.q) v(xarr.xr13.xc15.qb) v(xarr.xr14.xc0.q) v(xarr.xr14.xc0.qb) v(xarr.xr14.xc1.q) v(xarr.xr14.xc1.qb) v(xarr.xr14.xc2.q) v(xarr.xr14.xc2.qb) v(xarr.xr14.xc3.q) v(xarr.xr14.xc3.qb) v(xarr.xr14.xc4.q) v(xarr.xr14.xc4.qb) v(xarr.xr14.xc5.q) v(xarr.xr14.xc5.qb) v(xarr.xr14.xc6.q) v(xarr.xr14.xc6.qb) v(xarr.xr14.xc7.q) v(xarr.xr14.xc7.qb) v(xarr.xr14.xc8.q) v(xarr.xr14.xc8.qb) v(xarr.xr14.xc9.q) v(xarr.xr14.xc9.qb) v(xarr.xr14.xc10.q) v(xarr.xr14.xc10.qb) v(xarr.xr14.xc11.q) v(xarr.xr14.xc11.qb) v(xarr.xr14.xc12.q) v(xarr.xr14.xc12.qb) v(xarr.xr14.xc13.q) v(xarr.xr14.xc13.qb) v(xarr.xr14.xc14.q) v(xarr.xr14.xc14.qb) v(xarr.xr14.xc15.q) v(xarr.xr14.xc15.qb) v(xarr.xr15.xc0.q) v(xarr.xr15.xc0.qb) v(xarr.xr15.xc1.q) v(xarr.xr15.xc1.qb) v(xarr.xr15.xc2.q) v(xarr.xr15.xc2.qb) v(xarr.xr15.xc3.q) v(xarr.xr15.xc3.qb) v(xarr.xr15.xc4.q) v(xarr.xr15.xc4.qb) v(xarr.xr15.xc5.q) v(xarr.xr15.xc5.qb) v(xarr.xr15.xc6.q) v(xarr.xr15.xc6.qb) v(xarr.xr15.xc7.q) v(xarr.xr15.xc7.qb) v(xarr.xr15.xc8.q) v(xarr.xr15.xc8.qb) v(xarr.xr15.xc9.q) v(xarr.xr15.xc9.qb) v(xarr.xr15.xc10.q) v(xarr.xr15.xc10.qb) v(xarr.xr15.xc11.q) v(xarr.xr15.xc11.qb) v(xarr.xr15.xc12.q) v(xarr.xr15.xc12.qb) v(xarr.xr15.xc13.q) v(xarr.xr15.xc13.qb) v(xarr.xr15.xc14.q) v(xarr.xr15.xc14.qb) v(xarr.xr15.xc15.q) v(xarr.xr15.xc15.qb)
tran 50n $run_end 0 20u uic
let dwell_end = $dwell_end
let clock_start = $clock_start
let run_end = $run_end
let settled_flag = $settled_flag
let bitline_current = i(vmbl0) + i(vmblb0) + i(vmbl1) + i(vmblb1) + i(vmbl2) + i(vmblb2) + i(vmbl3) + i(vmblb3) + i(vmbl4) + i(vmblb4) + i(vmbl5) + i(vmblb5) + i(vmbl6) + i(vmblb6) + i(vmbl7) + i(vmblb7) + i(vmbl8) + i(vmblb8) + i(vmbl9) + i(vmblb9) + i(vmbl10) + i(vmblb10) + i(vmbl11) + i(vmblb11) + i(vmbl12) + i(vmblb12) + i(vmbl13) + i(vmblb13) + i(vmbl14) + i(vmblb14) + i(vmbl15) + i(vmblb15)
let macro_vdd = i(vper) + i(vmgenvdd)

* idle, awake, 45 us after the ramp
meas tran idle_array find i(vmarr) at=55u
meas tran idle_bitlines find bitline_current at=55u
* asleep, at the end of the dwell
meas tran sleep_array find i(vmarr) at=$&dwell_end
meas tran sleep_generator find i(vmgen) at=$&dwell_end
meas tran sleep_generator_vdd find i(vmgenvdd) at=$&dwell_end
meas tran sleep_bitlines find bitline_current at=$&dwell_end
meas tran sleep_periphery find i(vper) at=$&dwell_end
meas tran sramvss find v(sramvss) at=$&dwell_end
meas tran sramvss_current find i(vmsram) at=$&dwell_end
meas tran footer_current find @n.xbias.xfoot1.nsg13_lv_nmos[ids] at=$&dwell_end
meas tran a1 find v(xbias.a1) at=$&dwell_end
meas tran a2 find v(xbias.a2) at=$&dwell_end
meas tran pa find v(xbias.pa) at=$&dwell_end
meas tran na find v(xbias.na) at=$&dwell_end
meas tran g1 find v(xbias.g1) at=$&dwell_end
meas tran g2 find v(xbias.g2) at=$&dwell_end
* the macro's vdd with the clock running, over the last five cycles
let clock_from = clock_start + 10n
meas tran clocked_vdd avg macro_vdd from=$&clock_from to=$&run_end
* cells whose state differs from the checkerboard at the end of the dwell
let k = 0
while time[k] < dwell_end
  let k = k + 1
end
let row_errors0 = (v(xarr.xr0.xc0.q)[k] lt v(xarr.xr0.xc0.qb)[k]) + (v(xarr.xr0.xc1.q)[k] gt v(xarr.xr0.xc1.qb)[k]) + (v(xarr.xr0.xc2.q)[k] lt v(xarr.xr0.xc2.qb)[k]) + (v(xarr.xr0.xc3.q)[k] gt v(xarr.xr0.xc3.qb)[k]) + (v(xarr.xr0.xc4.q)[k] lt v(xarr.xr0.xc4.qb)[k]) + (v(xarr.xr0.xc5.q)[k] gt v(xarr.xr0.xc5.qb)[k]) + (v(xarr.xr0.xc6.q)[k] lt v(xarr.xr0.xc6.qb)[k]) + (v(xarr.xr0.xc7.q)[k] gt v(xarr.xr0.xc7.qb)[k]) + (v(xarr.xr0.xc8.q)[k] lt v(xarr.xr0.xc8.qb)[k]) + (v(xarr.xr0.xc9.q)[k] gt v(xarr.xr0.xc9.qb)[k]) + (v(xarr.xr0.xc10.q)[k] lt v(xarr.xr0.xc10.qb)[k]) + (v(xarr.xr0.xc11.q)[k] gt v(xarr.xr0.xc11.qb)[k]) + (v(xarr.xr0.xc12.q)[k] lt v(xarr.xr0.xc12.qb)[k]) + (v(xarr.xr0.xc13.q)[k] gt v(xarr.xr0.xc13.qb)[k]) + (v(xarr.xr0.xc14.q)[k] lt v(xarr.xr0.xc14.qb)[k]) + (v(xarr.xr0.xc15.q)[k] gt v(xarr.xr0.xc15.qb)[k])
let row_errors1 = (v(xarr.xr1.xc0.q)[k] gt v(xarr.xr1.xc0.qb)[k]) + (v(xarr.xr1.xc1.q)[k] lt v(xarr.xr1.xc1.qb)[k]) + (v(xarr.xr1.xc2.q)[k] gt v(xarr.xr1.xc2.qb)[k]) + (v(xarr.xr1.xc3.q)[k] lt v(xarr.xr1.xc3.qb)[k]) + (v(xarr.xr1.xc4.q)[k] gt v(xarr.xr1.xc4.qb)[k]) + (v(xarr.xr1.xc5.q)[k] lt v(xarr.xr1.xc5.qb)[k]) + (v(xarr.xr1.xc6.q)[k] gt v(xarr.xr1.xc6.qb)[k]) + (v(xarr.xr1.xc7.q)[k] lt v(xarr.xr1.xc7.qb)[k]) + (v(xarr.xr1.xc8.q)[k] gt v(xarr.xr1.xc8.qb)[k]) + (v(xarr.xr1.xc9.q)[k] lt v(xarr.xr1.xc9.qb)[k]) + (v(xarr.xr1.xc10.q)[k] gt v(xarr.xr1.xc10.qb)[k]) + (v(xarr.xr1.xc11.q)[k] lt v(xarr.xr1.xc11.qb)[k]) + (v(xarr.xr1.xc12.q)[k] gt v(xarr.xr1.xc12.qb)[k]) + (v(xarr.xr1.xc13.q)[k] lt v(xarr.xr1.xc13.qb)[k]) + (v(xarr.xr1.xc14.q)[k] gt v(xarr.xr1.xc14.qb)[k]) + (v(xarr.xr1.xc15.q)[k] lt v(xarr.xr1.xc15.qb)[k])
let row_errors2 = (v(xarr.xr2.xc0.q)[k] lt v(xarr.xr2.xc0.qb)[k]) + (v(xarr.xr2.xc1.q)[k] gt v(xarr.xr2.xc1.qb)[k]) + (v(xarr.xr2.xc2.q)[k] lt v(xarr.xr2.xc2.qb)[k]) + (v(xarr.xr2.xc3.q)[k] gt v(xarr.xr2.xc3.qb)[k]) + (v(xarr.xr2.xc4.q)[k] lt v(xarr.xr2.xc4.qb)[k]) + (v(xarr.xr2.xc5.q)[k] gt v(xarr.xr2.xc5.qb)[k]) + (v(xarr.xr2.xc6.q)[k] lt v(xarr.xr2.xc6.qb)[k]) + (v(xarr.xr2.xc7.q)[k] gt v(xarr.xr2.xc7.qb)[k]) + (v(xarr.xr2.xc8.q)[k] lt v(xarr.xr2.xc8.qb)[k]) + (v(xarr.xr2.xc9.q)[k] gt v(xarr.xr2.xc9.qb)[k]) + (v(xarr.xr2.xc10.q)[k] lt v(xarr.xr2.xc10.qb)[k]) + (v(xarr.xr2.xc11.q)[k] gt v(xarr.xr2.xc11.qb)[k]) + (v(xarr.xr2.xc12.q)[k] lt v(xarr.xr2.xc12.qb)[k]) + (v(xarr.xr2.xc13.q)[k] gt v(xarr.xr2.xc13.qb)[k]) + (v(xarr.xr2.xc14.q)[k] lt v(xarr.xr2.xc14.qb)[k]) + (v(xarr.xr2.xc15.q)[k] gt v(xarr.xr2.xc15.qb)[k])
let row_errors3 = (v(xarr.xr3.xc0.q)[k] gt v(xarr.xr3.xc0.qb)[k]) + (v(xarr.xr3.xc1.q)[k] lt v(xarr.xr3.xc1.qb)[k]) + (v(xarr.xr3.xc2.q)[k] gt v(xarr.xr3.xc2.qb)[k]) + (v(xarr.xr3.xc3.q)[k] lt v(xarr.xr3.xc3.qb)[k]) + (v(xarr.xr3.xc4.q)[k] gt v(xarr.xr3.xc4.qb)[k]) + (v(xarr.xr3.xc5.q)[k] lt v(xarr.xr3.xc5.qb)[k]) + (v(xarr.xr3.xc6.q)[k] gt v(xarr.xr3.xc6.qb)[k]) + (v(xarr.xr3.xc7.q)[k] lt v(xarr.xr3.xc7.qb)[k]) + (v(xarr.xr3.xc8.q)[k] gt v(xarr.xr3.xc8.qb)[k]) + (v(xarr.xr3.xc9.q)[k] lt v(xarr.xr3.xc9.qb)[k]) + (v(xarr.xr3.xc10.q)[k] gt v(xarr.xr3.xc10.qb)[k]) + (v(xarr.xr3.xc11.q)[k] lt v(xarr.xr3.xc11.qb)[k]) + (v(xarr.xr3.xc12.q)[k] gt v(xarr.xr3.xc12.qb)[k]) + (v(xarr.xr3.xc13.q)[k] lt v(xarr.xr3.xc13.qb)[k]) + (v(xarr.xr3.xc14.q)[k] gt v(xarr.xr3.xc14.qb)[k]) + (v(xarr.xr3.xc15.q)[k] lt v(xarr.xr3.xc15.qb)[k])
let row_errors4 = (v(xarr.xr4.xc0.q)[k] lt v(xarr.xr4.xc0.qb)[k]) + (v(xarr.xr4.xc1.q)[k] gt v(xarr.xr4.xc1.qb)[k]) + (v(xarr.xr4.xc2.q)[k] lt v(xarr.xr4.xc2.qb)[k]) + (v(xarr.xr4.xc3.q)[k] gt v(xarr.xr4.xc3.qb)[k]) + (v(xarr.xr4.xc4.q)[k] lt v(xarr.xr4.xc4.qb)[k]) + (v(xarr.xr4.xc5.q)[k] gt v(xarr.xr4.xc5.qb)[k]) + (v(xarr.xr4.xc6.q)[k] lt v(xarr.xr4.xc6.qb)[k]) + (v(xarr.xr4.xc7.q)[k] gt v(xarr.xr4.xc7.qb)[k]) + (v(xarr.xr4.xc8.q)[k] lt v(xarr.xr4.xc8.qb)[k]) + (v(xarr.xr4.xc9.q)[k] gt v(xarr.xr4.xc9.qb)[k]) + (v(xarr.xr4.xc10.q)[k] lt v(xarr.xr4.xc10.qb)[k]) + (v(xarr.xr4.xc11.q)[k] gt v(xarr.xr4.xc11.qb)[k]) + (v(xarr.xr4.xc12.q)[k] lt v(xarr.xr4.xc12.qb)[k]) + (v(xarr.xr4.xc13.q)[k] gt v(xarr.xr4.xc13.qb)[k]) + (v(xarr.xr4.xc14.q)[k] lt v(xarr.xr4.xc14.qb)[k]) + (v(xarr.xr4.xc15.q)[k] gt v(xarr.xr4.xc15.qb)[k])
let row_errors5 = (v(xarr.xr5.xc0.q)[k] gt v(xarr.xr5.xc0.qb)[k]) + (v(xarr.xr5.xc1.q)[k] lt v(xarr.xr5.xc1.qb)[k]) + (v(xarr.xr5.xc2.q)[k] gt v(xarr.xr5.xc2.qb)[k]) + (v(xarr.xr5.xc3.q)[k] lt v(xarr.xr5.xc3.qb)[k]) + (v(xarr.xr5.xc4.q)[k] gt v(xarr.xr5.xc4.qb)[k]) + (v(xarr.xr5.xc5.q)[k] lt v(xarr.xr5.xc5.qb)[k]) + (v(xarr.xr5.xc6.q)[k] gt v(xarr.xr5.xc6.qb)[k]) + (v(xarr.xr5.xc7.q)[k] lt v(xarr.xr5.xc7.qb)[k]) + (v(xarr.xr5.xc8.q)[k] gt v(xarr.xr5.xc8.qb)[k]) + (v(xarr.xr5.xc9.q)[k] lt v(xarr.xr5.xc9.qb)[k]) + (v(xarr.xr5.xc10.q)[k] gt v(xarr.xr5.xc10.qb)[k]) + (v(xarr.xr5.xc11.q)[k] lt v(xarr.xr5.xc11.qb)[k]) + (v(xarr.xr5.xc12.q)[k] gt v(xarr.xr5.xc12.qb)[k]) + (v(xarr.xr5.xc13.q)[k] lt v(xarr.xr5.xc13.qb)[k]) + (v(xarr.xr5.xc14.q)[k] gt v(xarr.xr5.xc14.qb)[k]) + (v(xarr.xr5.xc15.q)[k] lt v(xarr.xr5.xc15.qb)[k])
let row_errors6 = (v(xarr.xr6.xc0.q)[k] lt v(xarr.xr6.xc0.qb)[k]) + (v(xarr.xr6.xc1.q)[k] gt v(xarr.xr6.xc1.qb)[k]) + (v(xarr.xr6.xc2.q)[k] lt v(xarr.xr6.xc2.qb)[k]) + (v(xarr.xr6.xc3.q)[k] gt v(xarr.xr6.xc3.qb)[k]) + (v(xarr.xr6.xc4.q)[k] lt v(xarr.xr6.xc4.qb)[k]) + (v(xarr.xr6.xc5.q)[k] gt v(xarr.xr6.xc5.qb)[k]) + (v(xarr.xr6.xc6.q)[k] lt v(xarr.xr6.xc6.qb)[k]) + (v(xarr.xr6.xc7.q)[k] gt v(xarr.xr6.xc7.qb)[k]) + (v(xarr.xr6.xc8.q)[k] lt v(xarr.xr6.xc8.qb)[k]) + (v(xarr.xr6.xc9.q)[k] gt v(xarr.xr6.xc9.qb)[k]) + (v(xarr.xr6.xc10.q)[k] lt v(xarr.xr6.xc10.qb)[k]) + (v(xarr.xr6.xc11.q)[k] gt v(xarr.xr6.xc11.qb)[k]) + (v(xarr.xr6.xc12.q)[k] lt v(xarr.xr6.xc12.qb)[k]) + (v(xarr.xr6.xc13.q)[k] gt v(xarr.xr6.xc13.qb)[k]) + (v(xarr.xr6.xc14.q)[k] lt v(xarr.xr6.xc14.qb)[k]) + (v(xarr.xr6.xc15.q)[k] gt v(xarr.xr6.xc15.qb)[k])
let row_errors7 = (v(xarr.xr7.xc0.q)[k] gt v(xarr.xr7.xc0.qb)[k]) + (v(xarr.xr7.xc1.q)[k] lt v(xarr.xr7.xc1.qb)[k]) + (v(xarr.xr7.xc2.q)[k] gt v(xarr.xr7.xc2.qb)[k]) + (v(xarr.xr7.xc3.q)[k] lt v(xarr.xr7.xc3.qb)[k]) + (v(xarr.xr7.xc4.q)[k] gt v(xarr.xr7.xc4.qb)[k]) + (v(xarr.xr7.xc5.q)[k] lt v(xarr.xr7.xc5.qb)[k]) + (v(xarr.xr7.xc6.q)[k] gt v(xarr.xr7.xc6.qb)[k]) + (v(xarr.xr7.xc7.q)[k] lt v(xarr.xr7.xc7.qb)[k]) + (v(xarr.xr7.xc8.q)[k] gt v(xarr.xr7.xc8.qb)[k]) + (v(xarr.xr7.xc9.q)[k] lt v(xarr.xr7.xc9.qb)[k]) + (v(xarr.xr7.xc10.q)[k] gt v(xarr.xr7.xc10.qb)[k]) + (v(xarr.xr7.xc11.q)[k] lt v(xarr.xr7.xc11.qb)[k]) + (v(xarr.xr7.xc12.q)[k] gt v(xarr.xr7.xc12.qb)[k]) + (v(xarr.xr7.xc13.q)[k] lt v(xarr.xr7.xc13.qb)[k]) + (v(xarr.xr7.xc14.q)[k] gt v(xarr.xr7.xc14.qb)[k]) + (v(xarr.xr7.xc15.q)[k] lt v(xarr.xr7.xc15.qb)[k])
let row_errors8 = (v(xarr.xr8.xc0.q)[k] lt v(xarr.xr8.xc0.qb)[k]) + (v(xarr.xr8.xc1.q)[k] gt v(xarr.xr8.xc1.qb)[k]) + (v(xarr.xr8.xc2.q)[k] lt v(xarr.xr8.xc2.qb)[k]) + (v(xarr.xr8.xc3.q)[k] gt v(xarr.xr8.xc3.qb)[k]) + (v(xarr.xr8.xc4.q)[k] lt v(xarr.xr8.xc4.qb)[k]) + (v(xarr.xr8.xc5.q)[k] gt v(xarr.xr8.xc5.qb)[k]) + (v(xarr.xr8.xc6.q)[k] lt v(xarr.xr8.xc6.qb)[k]) + (v(xarr.xr8.xc7.q)[k] gt v(xarr.xr8.xc7.qb)[k]) + (v(xarr.xr8.xc8.q)[k] lt v(xarr.xr8.xc8.qb)[k]) + (v(xarr.xr8.xc9.q)[k] gt v(xarr.xr8.xc9.qb)[k]) + (v(xarr.xr8.xc10.q)[k] lt v(xarr.xr8.xc10.qb)[k]) + (v(xarr.xr8.xc11.q)[k] gt v(xarr.xr8.xc11.qb)[k]) + (v(xarr.xr8.xc12.q)[k] lt v(xarr.xr8.xc12.qb)[k]) + (v(xarr.xr8.xc13.q)[k] gt v(xarr.xr8.xc13.qb)[k]) + (v(xarr.xr8.xc14.q)[k] lt v(xarr.xr8.xc14.qb)[k]) + (v(xarr.xr8.xc15.q)[k] gt v(xarr.xr8.xc15.qb)[k])
let row_errors9 = (v(xarr.xr9.xc0.q)[k] gt v(xarr.xr9.xc0.qb)[k]) + (v(xarr.xr9.xc1.q)[k] lt v(xarr.xr9.xc1.qb)[k]) + (v(xarr.xr9.xc2.q)[k] gt v(xarr.xr9.xc2.qb)[k]) + (v(xarr.xr9.xc3.q)[k] lt v(xarr.xr9.xc3.qb)[k]) + (v(xarr.xr9.xc4.q)[k] gt v(xarr.xr9.xc4.qb)[k]) + (v(xarr.xr9.xc5.q)[k] lt v(xarr.xr9.xc5.qb)[k]) + (v(xarr.xr9.xc6.q)[k] gt v(xarr.xr9.xc6.qb)[k]) + (v(xarr.xr9.xc7.q)[k] lt v(xarr.xr9.xc7.qb)[k]) + (v(xarr.xr9.xc8.q)[k] gt v(xarr.xr9.xc8.qb)[k]) + (v(xarr.xr9.xc9.q)[k] lt v(xarr.xr9.xc9.qb)[k]) + (v(xarr.xr9.xc10.q)[k] gt v(xarr.xr9.xc10.qb)[k]) + (v(xarr.xr9.xc11.q)[k] lt v(xarr.xr9.xc11.qb)[k]) + (v(xarr.xr9.xc12.q)[k] gt v(xarr.xr9.xc12.qb)[k]) + (v(xarr.xr9.xc13.q)[k] lt v(xarr.xr9.xc13.qb)[k]) + (v(xarr.xr9.xc14.q)[k] gt v(xarr.xr9.xc14.qb)[k]) + (v(xarr.xr9.xc15.q)[k] lt v(xarr.xr9.xc15.qb)[k])
let row_errors10 = (v(xarr.xr10.xc0.q)[k] lt v(xarr.xr10.xc0.qb)[k]) + (v(xarr.xr10.xc1.q)[k] gt v(xarr.xr10.xc1.qb)[k]) + (v(xarr.xr10.xc2.q)[k] lt v(xarr.xr10.xc2.qb)[k]) + (v(xarr.xr10.xc3.q)[k] gt v(xarr.xr10.xc3.qb)[k]) + (v(xarr.xr10.xc4.q)[k] lt v(xarr.xr10.xc4.qb)[k]) + (v(xarr.xr10.xc5.q)[k] gt v(xarr.xr10.xc5.qb)[k]) + (v(xarr.xr10.xc6.q)[k] lt v(xarr.xr10.xc6.qb)[k]) + (v(xarr.xr10.xc7.q)[k] gt v(xarr.xr10.xc7.qb)[k]) + (v(xarr.xr10.xc8.q)[k] lt v(xarr.xr10.xc8.qb)[k]) + (v(xarr.xr10.xc9.q)[k] gt v(xarr.xr10.xc9.qb)[k]) + (v(xarr.xr10.xc10.q)[k] lt v(xarr.xr10.xc10.qb)[k]) + (v(xarr.xr10.xc11.q)[k] gt v(xarr.xr10.xc11.qb)[k]) + (v(xarr.xr10.xc12.q)[k] lt v(xarr.xr10.xc12.qb)[k]) + (v(xarr.xr10.xc13.q)[k] gt v(xarr.xr10.xc13.qb)[k]) + (v(xarr.xr10.xc14.q)[k] lt v(xarr.xr10.xc14.qb)[k]) + (v(xarr.xr10.xc15.q)[k] gt v(xarr.xr10.xc15.qb)[k])
let row_errors11 = (v(xarr.xr11.xc0.q)[k] gt v(xarr.xr11.xc0.qb)[k]) + (v(xarr.xr11.xc1.q)[k] lt v(xarr.xr11.xc1.qb)[k]) + (v(xarr.xr11.xc2.q)[k] gt v(xarr.xr11.xc2.qb)[k]) + (v(xarr.xr11.xc3.q)[k] lt v(xarr.xr11.xc3.qb)[k]) + (v(xarr.xr11.xc4.q)[k] gt v(xarr.xr11.xc4.qb)[k]) + (v(xarr.xr11.xc5.q)[k] lt v(xarr.xr11.xc5.qb)[k]) + (v(xarr.xr11.xc6.q)[k] gt v(xarr.xr11.xc6.qb)[k]) + (v(xarr.xr11.xc7.q)[k] lt v(xarr.xr11.xc7.qb)[k]) + (v(xarr.xr11.xc8.q)[k] gt v(xarr.xr11.xc8.qb)[k]) + (v(xarr.xr11.xc9.q)[k] lt v(xarr.xr11.xc9.qb)[k]) + (v(xarr.xr11.xc10.q)[k] gt v(xarr.xr11.xc10.qb)[k]) + (v(xarr.xr11.xc11.q)[k] lt v(xarr.xr11.xc11.qb)[k]) + (v(xarr.xr11.xc12.q)[k] gt v(xarr.xr11.xc12.qb)[k]) + (v(xarr.xr11.xc13.q)[k] lt v(xarr.xr11.xc13.qb)[k]) + (v(xarr.xr11.xc14.q)[k] gt v(xarr.xr11.xc14.qb)[k]) + (v(xarr.xr11.xc15.q)[k] lt v(xarr.xr11.xc15.qb)[k])
let row_errors12 = (v(xarr.xr12.xc0.q)[k] lt v(xarr.xr12.xc0.qb)[k]) + (v(xarr.xr12.xc1.q)[k] gt v(xarr.xr12.xc1.qb)[k]) + (v(xarr.xr12.xc2.q)[k] lt v(xarr.xr12.xc2.qb)[k]) + (v(xarr.xr12.xc3.q)[k] gt v(xarr.xr12.xc3.qb)[k]) + (v(xarr.xr12.xc4.q)[k] lt v(xarr.xr12.xc4.qb)[k]) + (v(xarr.xr12.xc5.q)[k] gt v(xarr.xr12.xc5.qb)[k]) + (v(xarr.xr12.xc6.q)[k] lt v(xarr.xr12.xc6.qb)[k]) + (v(xarr.xr12.xc7.q)[k] gt v(xarr.xr12.xc7.qb)[k]) + (v(xarr.xr12.xc8.q)[k] lt v(xarr.xr12.xc8.qb)[k]) + (v(xarr.xr12.xc9.q)[k] gt v(xarr.xr12.xc9.qb)[k]) + (v(xarr.xr12.xc10.q)[k] lt v(xarr.xr12.xc10.qb)[k]) + (v(xarr.xr12.xc11.q)[k] gt v(xarr.xr12.xc11.qb)[k]) + (v(xarr.xr12.xc12.q)[k] lt v(xarr.xr12.xc12.qb)[k]) + (v(xarr.xr12.xc13.q)[k] gt v(xarr.xr12.xc13.qb)[k]) + (v(xarr.xr12.xc14.q)[k] lt v(xarr.xr12.xc14.qb)[k]) + (v(xarr.xr12.xc15.q)[k] gt v(xarr.xr12.xc15.qb)[k])
let row_errors13 = (v(xarr.xr13.xc0.q)[k] gt v(xarr.xr13.xc0.qb)[k]) + (v(xarr.xr13.xc1.q)[k] lt v(xarr.xr13.xc1.qb)[k]) + (v(xarr.xr13.xc2.q)[k] gt v(xarr.xr13.xc2.qb)[k]) + (v(xarr.xr13.xc3.q)[k] lt v(xarr.xr13.xc3.qb)[k]) + (v(xarr.xr13.xc4.q)[k] gt v(xarr.xr13.xc4.qb)[k]) + (v(xarr.xr13.xc5.q)[k] lt v(xarr.xr13.xc5.qb)[k]) + (v(xarr.xr13.xc6.q)[k] gt v(xarr.xr13.xc6.qb)[k]) + (v(xarr.xr13.xc7.q)[k] lt v(xarr.xr13.xc7.qb)[k]) + (v(xarr.xr13.xc8.q)[k] gt v(xarr.xr13.xc8.qb)[k]) + (v(xarr.xr13.xc9.q)[k] lt v(xarr.xr13.xc9.qb)[k]) + (v(xarr.xr13.xc10.q)[k] gt v(xarr.xr13.xc10.qb)[k]) + (v(xarr.xr13.xc11.q)[k] lt v(xarr.xr13.xc11.qb)[k]) + (v(xarr.xr13.xc12.q)[k] gt v(xarr.xr13.xc12.qb)[k]) + (v(xarr.xr13.xc13.q)[k] lt v(xarr.xr13.xc13.qb)[k]) + (v(xarr.xr13.xc14.q)[k] gt v(xarr.xr13.xc14.qb)[k]) + (v(xarr.xr13.xc15.q)[k] lt v(xarr.xr13.xc15.qb)[k])
let row_errors14 = (v(xarr.xr14.xc0.q)[k] lt v(xarr.xr14.xc0.qb)[k]) + (v(xarr.xr14.xc1.q)[k] gt v(xarr.xr14.xc1.qb)[k]) + (v(xarr.xr14.xc2.q)[k] lt v(xarr.xr14.xc2.qb)[k]) + (v(xarr.xr14.xc3.q)[k] gt v(xarr.xr14.xc3.qb)[k]) + (v(xarr.xr14.xc4.q)[k] lt v(xarr.xr14.xc4.qb)[k]) + (v(xarr.xr14.xc5.q)[k] gt v(xarr.xr14.xc5.qb)[k]) + (v(xarr.xr14.xc6.q)[k] lt v(xarr.xr14.xc6.qb)[k]) + (v(xarr.xr14.xc7.q)[k] gt v(xarr.xr14.xc7.qb)[k]) + (v(xarr.xr14.xc8.q)[k] lt v(xarr.xr14.xc8.qb)[k]) + (v(xarr.xr14.xc9.q)[k] gt v(xarr.xr14.xc9.qb)[k]) + (v(xarr.xr14.xc10.q)[k] lt v(xarr.xr14.xc10.qb)[k]) + (v(xarr.xr14.xc11.q)[k] gt v(xarr.xr14.xc11.qb)[k]) + (v(xarr.xr14.xc12.q)[k] lt v(xarr.xr14.xc12.qb)[k]) + (v(xarr.xr14.xc13.q)[k] gt v(xarr.xr14.xc13.qb)[k]) + (v(xarr.xr14.xc14.q)[k] lt v(xarr.xr14.xc14.qb)[k]) + (v(xarr.xr14.xc15.q)[k] gt v(xarr.xr14.xc15.qb)[k])
let row_errors15 = (v(xarr.xr15.xc0.q)[k] gt v(xarr.xr15.xc0.qb)[k]) + (v(xarr.xr15.xc1.q)[k] lt v(xarr.xr15.xc1.qb)[k]) + (v(xarr.xr15.xc2.q)[k] gt v(xarr.xr15.xc2.qb)[k]) + (v(xarr.xr15.xc3.q)[k] lt v(xarr.xr15.xc3.qb)[k]) + (v(xarr.xr15.xc4.q)[k] gt v(xarr.xr15.xc4.qb)[k]) + (v(xarr.xr15.xc5.q)[k] lt v(xarr.xr15.xc5.qb)[k]) + (v(xarr.xr15.xc6.q)[k] gt v(xarr.xr15.xc6.qb)[k]) + (v(xarr.xr15.xc7.q)[k] lt v(xarr.xr15.xc7.qb)[k]) + (v(xarr.xr15.xc8.q)[k] gt v(xarr.xr15.xc8.qb)[k]) + (v(xarr.xr15.xc9.q)[k] lt v(xarr.xr15.xc9.qb)[k]) + (v(xarr.xr15.xc10.q)[k] gt v(xarr.xr15.xc10.qb)[k]) + (v(xarr.xr15.xc11.q)[k] lt v(xarr.xr15.xc11.qb)[k]) + (v(xarr.xr15.xc12.q)[k] gt v(xarr.xr15.xc12.qb)[k]) + (v(xarr.xr15.xc13.q)[k] lt v(xarr.xr15.xc13.qb)[k]) + (v(xarr.xr15.xc14.q)[k] gt v(xarr.xr15.xc14.qb)[k]) + (v(xarr.xr15.xc15.q)[k] lt v(xarr.xr15.xc15.qb)[k])
let data_errors = row_errors0 + row_errors1 + row_errors2 + row_errors3 + row_errors4 + row_errors5 + row_errors6 + row_errors7 + row_errors8 + row_errors9 + row_errors10 + row_errors11 + row_errors12 + row_errors13 + row_errors14 + row_errors15
if settled_flag > 0.9
  let current_na = 1e9 * (sleep_array + sleep_generator + sleep_bitlines + sleep_generator_vdd)
  let idle_na = 1e9 * (idle_array + idle_bitlines)
  let reduction = idle_na / current_na
  let sleep_array_na = 1e9 * sleep_array
  let sleep_generator_vdda_na = 1e9 * sleep_generator
  let sleep_bitlines_na = 1e9 * sleep_bitlines
  let sleep_generator_vdd_na = 1e9 * sleep_generator_vdd
  let idle_array_na = 1e9 * idle_array
  let idle_bitlines_na = 1e9 * idle_bitlines
  let sramvss_v = sramvss
  let retention_v = supply - sramvss
  let a1_v = a1
  let a2_v = a2
  let pstack_top_vsg_v = supply - pa
  let pstack_bottom_vsg_v = pa - a1
  let nstack_top_vgs_v = supply - na
  let nstack_bottom_vgs_v = na - a2
  let p1_vsg_v = a1 - g1
  let p2_vsg_v = a2 - g2
  let g1_v = g1
  let g2_v = g2
  let footer_share = footer_current / sramvss_current
  let clamp_share = 1 - footer_share
  let periphery_sleep_na = 1e9 * sleep_periphery
  let clocked_vdd_na = 1e9 * clocked_vdd
  print current_na idle_na reduction sleep_array_na sleep_generator_vdda_na sleep_bitlines_na sleep_generator_vdd_na
  print idle_array_na idle_bitlines_na sramvss_v retention_v a1_v a2_v g1_v g2_v
  print pstack_top_vsg_v pstack_bottom_vsg_v nstack_top_vgs_v nstack_bottom_vgs_v p1_vsg_v p2_vsg_v
  print clamp_share footer_share periphery_sleep_na clocked_vdd_na data_errors
else
  echo "sleep: SramVSS had not settled within 20 ms, so no figure is printed"
end

.endc

.end
