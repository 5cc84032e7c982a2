* startup: sleeping bias generator and array from a supply ramp, against the operating point

* supplies ramp from 0 V in 10 us
* The ramp is a hundred steps so that the time step stays below 100 ns through
* the start-up kick. With 2 us steps ngspice stopped there with "timestep too
* small" at SramVSS.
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
vdda vdda vdd 0

* sleep asserted from power-up, wordlines low, precharge on, no write
xbsleep sleep vdd vdd 0 sg13g2_buf_2
xbwl wlow 0 vdd 0 sg13g2_buf_2
xbpre prelow 0 vdd 0 sg13g2_buf_2
xbwr wrlow 0 vdd 0 sg13g2_buf_2
xbd dlow 0 vdd 0 sg13g2_buf_2

* generator, array and the column precharge that holds the bitlines
xbias sleep sramvss bias_ok vdd vdda 0 biasgen
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wlow wlow wlow wlow wlow wlow wlow wlow wlow wlow wlow wlow wlow wlow wlow wlow vdda sramvss 0 array
xcol0 bl0 blb0 dlow prelow wrlow vdd 0 column
xcol1 bl1 blb1 dlow prelow wrlow vdd 0 column
xcol2 bl2 blb2 dlow prelow wrlow vdd 0 column
xcol3 bl3 blb3 dlow prelow wrlow vdd 0 column
xcol4 bl4 blb4 dlow prelow wrlow vdd 0 column
xcol5 bl5 blb5 dlow prelow wrlow vdd 0 column
xcol6 bl6 blb6 dlow prelow wrlow vdd 0 column
xcol7 bl7 blb7 dlow prelow wrlow vdd 0 column
xcol8 bl8 blb8 dlow prelow wrlow vdd 0 column
xcol9 bl9 blb9 dlow prelow wrlow vdd 0 column
xcol10 bl10 blb10 dlow prelow wrlow vdd 0 column
xcol11 bl11 blb11 dlow prelow wrlow vdd 0 column
xcol12 bl12 blb12 dlow prelow wrlow vdd 0 column
xcol13 bl13 blb13 dlow prelow wrlow vdd 0 column
xcol14 bl14 blb14 dlow prelow wrlow vdd 0 column
xcol15 bl15 blb15 dlow prelow wrlow vdd 0 column

* release probe: a copy of the start-up release device with its drain at half
* the supply, so the operating point gives the current that pulls start up.
* Its gate adds about 7% to the capacitance of vg.
xprobe probe xbias.vg vdda vdda sg13_lv_pmos w=0.15u l=10u
eprobe probe 0 vdda 0 0.5

* checkerboard, each storage node tied to the rail it holds
* A stored cell sits within microvolts of these rails, so the array leaks as it
* would, and the operating point has exactly one solution. Held through
* 100 kohm instead, or left free, the operating point failed at ss or sf, or
* put the cells at their metastable point.
vq0_0 xarr.xr0.xc0.q vdda 0
vqb0_0 xarr.xr0.xc0.qb sramvss 0
vq0_1 xarr.xr0.xc1.q sramvss 0
vqb0_1 xarr.xr0.xc1.qb vdda 0
vq0_2 xarr.xr0.xc2.q vdda 0
vqb0_2 xarr.xr0.xc2.qb sramvss 0
vq0_3 xarr.xr0.xc3.q sramvss 0
vqb0_3 xarr.xr0.xc3.qb vdda 0
vq0_4 xarr.xr0.xc4.q vdda 0
vqb0_4 xarr.xr0.xc4.qb sramvss 0
vq0_5 xarr.xr0.xc5.q sramvss 0
vqb0_5 xarr.xr0.xc5.qb vdda 0
vq0_6 xarr.xr0.xc6.q vdda 0
vqb0_6 xarr.xr0.xc6.qb sramvss 0
vq0_7 xarr.xr0.xc7.q sramvss 0
vqb0_7 xarr.xr0.xc7.qb vdda 0
vq0_8 xarr.xr0.xc8.q vdda 0
vqb0_8 xarr.xr0.xc8.qb sramvss 0
vq0_9 xarr.xr0.xc9.q sramvss 0
vqb0_9 xarr.xr0.xc9.qb vdda 0
vq0_10 xarr.xr0.xc10.q vdda 0
vqb0_10 xarr.xr0.xc10.qb sramvss 0
vq0_11 xarr.xr0.xc11.q sramvss 0
vqb0_11 xarr.xr0.xc11.qb vdda 0
vq0_12 xarr.xr0.xc12.q vdda 0
vqb0_12 xarr.xr0.xc12.qb sramvss 0
vq0_13 xarr.xr0.xc13.q sramvss 0
vqb0_13 xarr.xr0.xc13.qb vdda 0
vq0_14 xarr.xr0.xc14.q vdda 0
vqb0_14 xarr.xr0.xc14.qb sramvss 0
vq0_15 xarr.xr0.xc15.q sramvss 0
vqb0_15 xarr.xr0.xc15.qb vdda 0
vq1_0 xarr.xr1.xc0.q sramvss 0
vqb1_0 xarr.xr1.xc0.qb vdda 0
vq1_1 xarr.xr1.xc1.q vdda 0
vqb1_1 xarr.xr1.xc1.qb sramvss 0
vq1_2 xarr.xr1.xc2.q sramvss 0
vqb1_2 xarr.xr1.xc2.qb vdda 0
vq1_3 xarr.xr1.xc3.q vdda 0
vqb1_3 xarr.xr1.xc3.qb sramvss 0
vq1_4 xarr.xr1.xc4.q sramvss 0
vqb1_4 xarr.xr1.xc4.qb vdda 0
vq1_5 xarr.xr1.xc5.q vdda 0
vqb1_5 xarr.xr1.xc5.qb sramvss 0
vq1_6 xarr.xr1.xc6.q sramvss 0
vqb1_6 xarr.xr1.xc6.qb vdda 0
vq1_7 xarr.xr1.xc7.q vdda 0
vqb1_7 xarr.xr1.xc7.qb sramvss 0
vq1_8 xarr.xr1.xc8.q sramvss 0
vqb1_8 xarr.xr1.xc8.qb vdda 0
vq1_9 xarr.xr1.xc9.q vdda 0
vqb1_9 xarr.xr1.xc9.qb sramvss 0
vq1_10 xarr.xr1.xc10.q sramvss 0
vqb1_10 xarr.xr1.xc10.qb vdda 0
vq1_11 xarr.xr1.xc11.q vdda 0
vqb1_11 xarr.xr1.xc11.qb sramvss 0
vq1_12 xarr.xr1.xc12.q sramvss 0
vqb1_12 xarr.xr1.xc12.qb vdda 0
vq1_13 xarr.xr1.xc13.q vdda 0
vqb1_13 xarr.xr1.xc13.qb sramvss 0
vq1_14 xarr.xr1.xc14.q sramvss 0
vqb1_14 xarr.xr1.xc14.qb vdda 0
vq1_15 xarr.xr1.xc15.q vdda 0
vqb1_15 xarr.xr1.xc15.qb sramvss 0
vq2_0 xarr.xr2.xc0.q vdda 0
vqb2_0 xarr.xr2.xc0.qb sramvss 0
vq2_1 xarr.xr2.xc1.q sramvss 0
vqb2_1 xarr.xr2.xc1.qb vdda 0
vq2_2 xarr.xr2.xc2.q vdda 0
vqb2_2 xarr.xr2.xc2.qb sramvss 0
vq2_3 xarr.xr2.xc3.q sramvss 0
vqb2_3 xarr.xr2.xc3.qb vdda 0
vq2_4 xarr.xr2.xc4.q vdda 0
vqb2_4 xarr.xr2.xc4.qb sramvss 0
vq2_5 xarr.xr2.xc5.q sramvss 0
vqb2_5 xarr.xr2.xc5.qb vdda 0
vq2_6 xarr.xr2.xc6.q vdda 0
vqb2_6 xarr.xr2.xc6.qb sramvss 0
vq2_7 xarr.xr2.xc7.q sramvss 0
vqb2_7 xarr.xr2.xc7.qb vdda 0
vq2_8 xarr.xr2.xc8.q vdda 0
vqb2_8 xarr.xr2.xc8.qb sramvss 0
vq2_9 xarr.xr2.xc9.q sramvss 0
vqb2_9 xarr.xr2.xc9.qb vdda 0
vq2_10 xarr.xr2.xc10.q vdda 0
vqb2_10 xarr.xr2.xc10.qb sramvss 0
vq2_11 xarr.xr2.xc11.q sramvss 0
vqb2_11 xarr.xr2.xc11.qb vdda 0
vq2_12 xarr.xr2.xc12.q vdda 0
vqb2_12 xarr.xr2.xc12.qb sramvss 0
vq2_13 xarr.xr2.xc13.q sramvss 0
vqb2_13 xarr.xr2.xc13.qb vdda 0
vq2_14 xarr.xr2.xc14.q vdda 0
vqb2_14 xarr.xr2.xc14.qb sramvss 0
vq2_15 xarr.xr2.xc15.q sramvss 0
vqb2_15 xarr.xr2.xc15.qb vdda 0
vq3_0 xarr.xr3.xc0.q sramvss 0
vqb3_0 xarr.xr3.xc0.qb vdda 0
vq3_1 xarr.xr3.xc1.q vdda 0
vqb3_1 xarr.xr3.xc1.qb sramvss 0
vq3_2 xarr.xr3.xc2.q sramvss 0
vqb3_2 xarr.xr3.xc2.qb vdda 0
vq3_3 xarr.xr3.xc3.q vdda 0
vqb3_3 xarr.xr3.xc3.qb sramvss 0
vq3_4 xarr.xr3.xc4.q sramvss 0
vqb3_4 xarr.xr3.xc4.qb vdda 0
vq3_5 xarr.xr3.xc5.q vdda 0
vqb3_5 xarr.xr3.xc5.qb sramvss 0
vq3_6 xarr.xr3.xc6.q sramvss 0
vqb3_6 xarr.xr3.xc6.qb vdda 0
vq3_7 xarr.xr3.xc7.q vdda 0
vqb3_7 xarr.xr3.xc7.qb sramvss 0
vq3_8 xarr.xr3.xc8.q sramvss 0
vqb3_8 xarr.xr3.xc8.qb vdda 0
vq3_9 xarr.xr3.xc9.q vdda 0
vqb3_9 xarr.xr3.xc9.qb sramvss 0
vq3_10 xarr.xr3.xc10.q sramvss 0
vqb3_10 xarr.xr3.xc10.qb vdda 0
vq3_11 xarr.xr3.xc11.q vdda 0
vqb3_11 xarr.xr3.xc11.qb sramvss 0
vq3_12 xarr.xr3.xc12.q sramvss 0
vqb3_12 xarr.xr3.xc12.qb vdda 0
vq3_13 xarr.xr3.xc13.q vdda 0
vqb3_13 xarr.xr3.xc13.qb sramvss 0
vq3_14 xarr.xr3.xc14.q sramvss 0
vqb3_14 xarr.xr3.xc14.qb vdda 0
vq3_15 xarr.xr3.xc15.q vdda 0
vqb3_15 xarr.xr3.xc15.qb sramvss 0
vq4_0 xarr.xr4.xc0.q vdda 0
vqb4_0 xarr.xr4.xc0.qb sramvss 0
vq4_1 xarr.xr4.xc1.q sramvss 0
vqb4_1 xarr.xr4.xc1.qb vdda 0
vq4_2 xarr.xr4.xc2.q vdda 0
vqb4_2 xarr.xr4.xc2.qb sramvss 0
vq4_3 xarr.xr4.xc3.q sramvss 0
vqb4_3 xarr.xr4.xc3.qb vdda 0
vq4_4 xarr.xr4.xc4.q vdda 0
vqb4_4 xarr.xr4.xc4.qb sramvss 0
vq4_5 xarr.xr4.xc5.q sramvss 0
vqb4_5 xarr.xr4.xc5.qb vdda 0
vq4_6 xarr.xr4.xc6.q vdda 0
vqb4_6 xarr.xr4.xc6.qb sramvss 0
vq4_7 xarr.xr4.xc7.q sramvss 0
vqb4_7 xarr.xr4.xc7.qb vdda 0
vq4_8 xarr.xr4.xc8.q vdda 0
vqb4_8 xarr.xr4.xc8.qb sramvss 0
vq4_9 xarr.xr4.xc9.q sramvss 0
vqb4_9 xarr.xr4.xc9.qb vdda 0
vq4_10 xarr.xr4.xc10.q vdda 0
vqb4_10 xarr.xr4.xc10.qb sramvss 0
vq4_11 xarr.xr4.xc11.q sramvss 0
vqb4_11 xarr.xr4.xc11.qb vdda 0
vq4_12 xarr.xr4.xc12.q vdda 0
vqb4_12 xarr.xr4.xc12.qb sramvss 0
vq4_13 xarr.xr4.xc13.q sramvss 0
vqb4_13 xarr.xr4.xc13.qb vdda 0
vq4_14 xarr.xr4.xc14.q vdda 0
vqb4_14 xarr.xr4.xc14.qb sramvss 0
vq4_15 xarr.xr4.xc15.q sramvss 0
vqb4_15 xarr.xr4.xc15.qb vdda 0
vq5_0 xarr.xr5.xc0.q sramvss 0
vqb5_0 xarr.xr5.xc0.qb vdda 0
vq5_1 xarr.xr5.xc1.q vdda 0
vqb5_1 xarr.xr5.xc1.qb sramvss 0
vq5_2 xarr.xr5.xc2.q sramvss 0
vqb5_2 xarr.xr5.xc2.qb vdda 0
vq5_3 xarr.xr5.xc3.q vdda 0
vqb5_3 xarr.xr5.xc3.qb sramvss 0
vq5_4 xarr.xr5.xc4.q sramvss 0
vqb5_4 xarr.xr5.xc4.qb vdda 0
vq5_5 xarr.xr5.xc5.q vdda 0
vqb5_5 xarr.xr5.xc5.qb sramvss 0
vq5_6 xarr.xr5.xc6.q sramvss 0
vqb5_6 xarr.xr5.xc6.qb vdda 0
vq5_7 xarr.xr5.xc7.q vdda 0
vqb5_7 xarr.xr5.xc7.qb sramvss 0
vq5_8 xarr.xr5.xc8.q sramvss 0
vqb5_8 xarr.xr5.xc8.qb vdda 0
vq5_9 xarr.xr5.xc9.q vdda 0
vqb5_9 xarr.xr5.xc9.qb sramvss 0
vq5_10 xarr.xr5.xc10.q sramvss 0
vqb5_10 xarr.xr5.xc10.qb vdda 0
vq5_11 xarr.xr5.xc11.q vdda 0
vqb5_11 xarr.xr5.xc11.qb sramvss 0
vq5_12 xarr.xr5.xc12.q sramvss 0
vqb5_12 xarr.xr5.xc12.qb vdda 0
vq5_13 xarr.xr5.xc13.q vdda 0
vqb5_13 xarr.xr5.xc13.qb sramvss 0
vq5_14 xarr.xr5.xc14.q sramvss 0
vqb5_14 xarr.xr5.xc14.qb vdda 0
vq5_15 xarr.xr5.xc15.q vdda 0
vqb5_15 xarr.xr5.xc15.qb sramvss 0
vq6_0 xarr.xr6.xc0.q vdda 0
vqb6_0 xarr.xr6.xc0.qb sramvss 0
vq6_1 xarr.xr6.xc1.q sramvss 0
vqb6_1 xarr.xr6.xc1.qb vdda 0
vq6_2 xarr.xr6.xc2.q vdda 0
vqb6_2 xarr.xr6.xc2.qb sramvss 0
vq6_3 xarr.xr6.xc3.q sramvss 0
vqb6_3 xarr.xr6.xc3.qb vdda 0
vq6_4 xarr.xr6.xc4.q vdda 0
vqb6_4 xarr.xr6.xc4.qb sramvss 0
vq6_5 xarr.xr6.xc5.q sramvss 0
vqb6_5 xarr.xr6.xc5.qb vdda 0
vq6_6 xarr.xr6.xc6.q vdda 0
vqb6_6 xarr.xr6.xc6.qb sramvss 0
vq6_7 xarr.xr6.xc7.q sramvss 0
vqb6_7 xarr.xr6.xc7.qb vdda 0
vq6_8 xarr.xr6.xc8.q vdda 0
vqb6_8 xarr.xr6.xc8.qb sramvss 0
vq6_9 xarr.xr6.xc9.q sramvss 0
vqb6_9 xarr.xr6.xc9.qb vdda 0
vq6_10 xarr.xr6.xc10.q vdda 0
vqb6_10 xarr.xr6.xc10.qb sramvss 0
vq6_11 xarr.xr6.xc11.q sramvss 0
vqb6_11 xarr.xr6.xc11.qb vdda 0
vq6_12 xarr.xr6.xc12.q vdda 0
vqb6_12 xarr.xr6.xc12.qb sramvss 0
vq6_13 xarr.xr6.xc13.q sramvss 0
vqb6_13 xarr.xr6.xc13.qb vdda 0
vq6_14 xarr.xr6.xc14.q vdda 0
vqb6_14 xarr.xr6.xc14.qb sramvss 0
vq6_15 xarr.xr6.xc15.q sramvss 0
vqb6_15 xarr.xr6.xc15.qb vdda 0
vq7_0 xarr.xr7.xc0.q sramvss 0
vqb7_0 xarr.xr7.xc0.qb vdda 0
vq7_1 xarr.xr7.xc1.q vdda 0
vqb7_1 xarr.xr7.xc1.qb sramvss 0
vq7_2 xarr.xr7.xc2.q sramvss 0
vqb7_2 xarr.xr7.xc2.qb vdda 0
vq7_3 xarr.xr7.xc3.q vdda 0
vqb7_3 xarr.xr7.xc3.qb sramvss 0
vq7_4 xarr.xr7.xc4.q sramvss 0
vqb7_4 xarr.xr7.xc4.qb vdda 0
vq7_5 xarr.xr7.xc5.q vdda 0
vqb7_5 xarr.xr7.xc5.qb sramvss 0
vq7_6 xarr.xr7.xc6.q sramvss 0
vqb7_6 xarr.xr7.xc6.qb vdda 0
vq7_7 xarr.xr7.xc7.q vdda 0
vqb7_7 xarr.xr7.xc7.qb sramvss 0
vq7_8 xarr.xr7.xc8.q sramvss 0
vqb7_8 xarr.xr7.xc8.qb vdda 0
vq7_9 xarr.xr7.xc9.q vdda 0
vqb7_9 xarr.xr7.xc9.qb sramvss 0
vq7_10 xarr.xr7.xc10.q sramvss 0
vqb7_10 xarr.xr7.xc10.qb vdda 0
vq7_11 xarr.xr7.xc11.q vdda 0
vqb7_11 xarr.xr7.xc11.qb sramvss 0
vq7_12 xarr.xr7.xc12.q sramvss 0
vqb7_12 xarr.xr7.xc12.qb vdda 0
vq7_13 xarr.xr7.xc13.q vdda 0
vqb7_13 xarr.xr7.xc13.qb sramvss 0
vq7_14 xarr.xr7.xc14.q sramvss 0
vqb7_14 xarr.xr7.xc14.qb vdda 0
vq7_15 xarr.xr7.xc15.q vdda 0
vqb7_15 xarr.xr7.xc15.qb sramvss 0
vq8_0 xarr.xr8.xc0.q vdda 0
vqb8_0 xarr.xr8.xc0.qb sramvss 0
vq8_1 xarr.xr8.xc1.q sramvss 0
vqb8_1 xarr.xr8.xc1.qb vdda 0
vq8_2 xarr.xr8.xc2.q vdda 0
vqb8_2 xarr.xr8.xc2.qb sramvss 0
vq8_3 xarr.xr8.xc3.q sramvss 0
vqb8_3 xarr.xr8.xc3.qb vdda 0
vq8_4 xarr.xr8.xc4.q vdda 0
vqb8_4 xarr.xr8.xc4.qb sramvss 0
vq8_5 xarr.xr8.xc5.q sramvss 0
vqb8_5 xarr.xr8.xc5.qb vdda 0
vq8_6 xarr.xr8.xc6.q vdda 0
vqb8_6 xarr.xr8.xc6.qb sramvss 0
vq8_7 xarr.xr8.xc7.q sramvss 0
vqb8_7 xarr.xr8.xc7.qb vdda 0
vq8_8 xarr.xr8.xc8.q vdda 0
vqb8_8 xarr.xr8.xc8.qb sramvss 0
vq8_9 xarr.xr8.xc9.q sramvss 0
vqb8_9 xarr.xr8.xc9.qb vdda 0
vq8_10 xarr.xr8.xc10.q vdda 0
vqb8_10 xarr.xr8.xc10.qb sramvss 0
vq8_11 xarr.xr8.xc11.q sramvss 0
vqb8_11 xarr.xr8.xc11.qb vdda 0
vq8_12 xarr.xr8.xc12.q vdda 0
vqb8_12 xarr.xr8.xc12.qb sramvss 0
vq8_13 xarr.xr8.xc13.q sramvss 0
vqb8_13 xarr.xr8.xc13.qb vdda 0
vq8_14 xarr.xr8.xc14.q vdda 0
vqb8_14 xarr.xr8.xc14.qb sramvss 0
vq8_15 xarr.xr8.xc15.q sramvss 0
vqb8_15 xarr.xr8.xc15.qb vdda 0
vq9_0 xarr.xr9.xc0.q sramvss 0
vqb9_0 xarr.xr9.xc0.qb vdda 0
vq9_1 xarr.xr9.xc1.q vdda 0
vqb9_1 xarr.xr9.xc1.qb sramvss 0
vq9_2 xarr.xr9.xc2.q sramvss 0
vqb9_2 xarr.xr9.xc2.qb vdda 0
vq9_3 xarr.xr9.xc3.q vdda 0
vqb9_3 xarr.xr9.xc3.qb sramvss 0
vq9_4 xarr.xr9.xc4.q sramvss 0
vqb9_4 xarr.xr9.xc4.qb vdda 0
vq9_5 xarr.xr9.xc5.q vdda 0
vqb9_5 xarr.xr9.xc5.qb sramvss 0
vq9_6 xarr.xr9.xc6.q sramvss 0
vqb9_6 xarr.xr9.xc6.qb vdda 0
vq9_7 xarr.xr9.xc7.q vdda 0
vqb9_7 xarr.xr9.xc7.qb sramvss 0
vq9_8 xarr.xr9.xc8.q sramvss 0
vqb9_8 xarr.xr9.xc8.qb vdda 0
vq9_9 xarr.xr9.xc9.q vdda 0
vqb9_9 xarr.xr9.xc9.qb sramvss 0
vq9_10 xarr.xr9.xc10.q sramvss 0
vqb9_10 xarr.xr9.xc10.qb vdda 0
vq9_11 xarr.xr9.xc11.q vdda 0
vqb9_11 xarr.xr9.xc11.qb sramvss 0
vq9_12 xarr.xr9.xc12.q sramvss 0
vqb9_12 xarr.xr9.xc12.qb vdda 0
vq9_13 xarr.xr9.xc13.q vdda 0
vqb9_13 xarr.xr9.xc13.qb sramvss 0
vq9_14 xarr.xr9.xc14.q sramvss 0
vqb9_14 xarr.xr9.xc14.qb vdda 0
vq9_15 xarr.xr9.xc15.q vdda 0
vqb9_15 xarr.xr9.xc15.qb sramvss 0
vq10_0 xarr.xr10.xc0.q vdda 0
vqb10_0 xarr.xr10.xc0.qb sramvss 0
vq10_1 xarr.xr10.xc1.q sramvss 0
vqb10_1 xarr.xr10.xc1.qb vdda 0
vq10_2 xarr.xr10.xc2.q vdda 0
vqb10_2 xarr.xr10.xc2.qb sramvss 0
vq10_3 xarr.xr10.xc3.q sramvss 0
vqb10_3 xarr.xr10.xc3.qb vdda 0
vq10_4 xarr.xr10.xc4.q vdda 0
vqb10_4 xarr.xr10.xc4.qb sramvss 0
vq10_5 xarr.xr10.xc5.q sramvss 0
vqb10_5 xarr.xr10.xc5.qb vdda 0
vq10_6 xarr.xr10.xc6.q vdda 0
vqb10_6 xarr.xr10.xc6.qb sramvss 0
vq10_7 xarr.xr10.xc7.q sramvss 0
vqb10_7 xarr.xr10.xc7.qb vdda 0
vq10_8 xarr.xr10.xc8.q vdda 0
vqb10_8 xarr.xr10.xc8.qb sramvss 0
vq10_9 xarr.xr10.xc9.q sramvss 0
vqb10_9 xarr.xr10.xc9.qb vdda 0
vq10_10 xarr.xr10.xc10.q vdda 0
vqb10_10 xarr.xr10.xc10.qb sramvss 0
vq10_11 xarr.xr10.xc11.q sramvss 0
vqb10_11 xarr.xr10.xc11.qb vdda 0
vq10_12 xarr.xr10.xc12.q vdda 0
vqb10_12 xarr.xr10.xc12.qb sramvss 0
vq10_13 xarr.xr10.xc13.q sramvss 0
vqb10_13 xarr.xr10.xc13.qb vdda 0
vq10_14 xarr.xr10.xc14.q vdda 0
vqb10_14 xarr.xr10.xc14.qb sramvss 0
vq10_15 xarr.xr10.xc15.q sramvss 0
vqb10_15 xarr.xr10.xc15.qb vdda 0
vq11_0 xarr.xr11.xc0.q sramvss 0
vqb11_0 xarr.xr11.xc0.qb vdda 0
vq11_1 xarr.xr11.xc1.q vdda 0
vqb11_1 xarr.xr11.xc1.qb sramvss 0
vq11_2 xarr.xr11.xc2.q sramvss 0
vqb11_2 xarr.xr11.xc2.qb vdda 0
vq11_3 xarr.xr11.xc3.q vdda 0
vqb11_3 xarr.xr11.xc3.qb sramvss 0
vq11_4 xarr.xr11.xc4.q sramvss 0
vqb11_4 xarr.xr11.xc4.qb vdda 0
vq11_5 xarr.xr11.xc5.q vdda 0
vqb11_5 xarr.xr11.xc5.qb sramvss 0
vq11_6 xarr.xr11.xc6.q sramvss 0
vqb11_6 xarr.xr11.xc6.qb vdda 0
vq11_7 xarr.xr11.xc7.q vdda 0
vqb11_7 xarr.xr11.xc7.qb sramvss 0
vq11_8 xarr.xr11.xc8.q sramvss 0
vqb11_8 xarr.xr11.xc8.qb vdda 0
vq11_9 xarr.xr11.xc9.q vdda 0
vqb11_9 xarr.xr11.xc9.qb sramvss 0
vq11_10 xarr.xr11.xc10.q sramvss 0
vqb11_10 xarr.xr11.xc10.qb vdda 0
vq11_11 xarr.xr11.xc11.q vdda 0
vqb11_11 xarr.xr11.xc11.qb sramvss 0
vq11_12 xarr.xr11.xc12.q sramvss 0
vqb11_12 xarr.xr11.xc12.qb vdda 0
vq11_13 xarr.xr11.xc13.q vdda 0
vqb11_13 xarr.xr11.xc13.qb sramvss 0
vq11_14 xarr.xr11.xc14.q sramvss 0
vqb11_14 xarr.xr11.xc14.qb vdda 0
vq11_15 xarr.xr11.xc15.q vdda 0
vqb11_15 xarr.xr11.xc15.qb sramvss 0
vq12_0 xarr.xr12.xc0.q vdda 0
vqb12_0 xarr.xr12.xc0.qb sramvss 0
vq12_1 xarr.xr12.xc1.q sramvss 0
vqb12_1 xarr.xr12.xc1.qb vdda 0
vq12_2 xarr.xr12.xc2.q vdda 0
vqb12_2 xarr.xr12.xc2.qb sramvss 0
vq12_3 xarr.xr12.xc3.q sramvss 0
vqb12_3 xarr.xr12.xc3.qb vdda 0
vq12_4 xarr.xr12.xc4.q vdda 0
vqb12_4 xarr.xr12.xc4.qb sramvss 0
vq12_5 xarr.xr12.xc5.q sramvss 0
vqb12_5 xarr.xr12.xc5.qb vdda 0
vq12_6 xarr.xr12.xc6.q vdda 0
vqb12_6 xarr.xr12.xc6.qb sramvss 0
vq12_7 xarr.xr12.xc7.q sramvss 0
vqb12_7 xarr.xr12.xc7.qb vdda 0
vq12_8 xarr.xr12.xc8.q vdda 0
vqb12_8 xarr.xr12.xc8.qb sramvss 0
vq12_9 xarr.xr12.xc9.q sramvss 0
vqb12_9 xarr.xr12.xc9.qb vdda 0
vq12_10 xarr.xr12.xc10.q vdda 0
vqb12_10 xarr.xr12.xc10.qb sramvss 0
vq12_11 xarr.xr12.xc11.q sramvss 0
vqb12_11 xarr.xr12.xc11.qb vdda 0
vq12_12 xarr.xr12.xc12.q vdda 0
vqb12_12 xarr.xr12.xc12.qb sramvss 0
vq12_13 xarr.xr12.xc13.q sramvss 0
vqb12_13 xarr.xr12.xc13.qb vdda 0
vq12_14 xarr.xr12.xc14.q vdda 0
vqb12_14 xarr.xr12.xc14.qb sramvss 0
vq12_15 xarr.xr12.xc15.q sramvss 0
vqb12_15 xarr.xr12.xc15.qb vdda 0
vq13_0 xarr.xr13.xc0.q sramvss 0
vqb13_0 xarr.xr13.xc0.qb vdda 0
vq13_1 xarr.xr13.xc1.q vdda 0
vqb13_1 xarr.xr13.xc1.qb sramvss 0
vq13_2 xarr.xr13.xc2.q sramvss 0
vqb13_2 xarr.xr13.xc2.qb vdda 0
vq13_3 xarr.xr13.xc3.q vdda 0
vqb13_3 xarr.xr13.xc3.qb sramvss 0
vq13_4 xarr.xr13.xc4.q sramvss 0
vqb13_4 xarr.xr13.xc4.qb vdda 0
vq13_5 xarr.xr13.xc5.q vdda 0
vqb13_5 xarr.xr13.xc5.qb sramvss 0
vq13_6 xarr.xr13.xc6.q sramvss 0
vqb13_6 xarr.xr13.xc6.qb vdda 0
vq13_7 xarr.xr13.xc7.q vdda 0
vqb13_7 xarr.xr13.xc7.qb sramvss 0
vq13_8 xarr.xr13.xc8.q sramvss 0
vqb13_8 xarr.xr13.xc8.qb vdda 0
vq13_9 xarr.xr13.xc9.q vdda 0
vqb13_9 xarr.xr13.xc9.qb sramvss 0
vq13_10 xarr.xr13.xc10.q sramvss 0
vqb13_10 xarr.xr13.xc10.qb vdda 0
vq13_11 xarr.xr13.xc11.q vdda 0
vqb13_11 xarr.xr13.xc11.qb sramvss 0
vq13_12 xarr.xr13.xc12.q sramvss 0
vqb13_12 xarr.xr13.xc12.qb vdda 0
vq13_13 xarr.xr13.xc13.q vdda 0
vqb13_13 xarr.xr13.xc13.qb sramvss 0
vq13_14 xarr.xr13.xc14.q sramvss 0
vqb13_14 xarr.xr13.xc14.qb vdda 0
vq13_15 xarr.xr13.xc15.q vdda 0
vqb13_15 xarr.xr13.xc15.qb sramvss 0
vq14_0 xarr.xr14.xc0.q vdda 0
vqb14_0 xarr.xr14.xc0.qb sramvss 0
vq14_1 xarr.xr14.xc1.q sramvss 0
vqb14_1 xarr.xr14.xc1.qb vdda 0
vq14_2 xarr.xr14.xc2.q vdda 0
vqb14_2 xarr.xr14.xc2.qb sramvss 0
vq14_3 xarr.xr14.xc3.q sramvss 0
vqb14_3 xarr.xr14.xc3.qb vdda 0
vq14_4 xarr.xr14.xc4.q vdda 0
vqb14_4 xarr.xr14.xc4.qb sramvss 0
vq14_5 xarr.xr14.xc5.q sramvss 0
vqb14_5 xarr.xr14.xc5.qb vdda 0
vq14_6 xarr.xr14.xc6.q vdda 0
vqb14_6 xarr.xr14.xc6.qb sramvss 0
vq14_7 xarr.xr14.xc7.q sramvss 0
vqb14_7 xarr.xr14.xc7.qb vdda 0
vq14_8 xarr.xr14.xc8.q vdda 0
vqb14_8 xarr.xr14.xc8.qb sramvss 0
vq14_9 xarr.xr14.xc9.q sramvss 0
vqb14_9 xarr.xr14.xc9.qb vdda 0
vq14_10 xarr.xr14.xc10.q vdda 0
vqb14_10 xarr.xr14.xc10.qb sramvss 0
vq14_11 xarr.xr14.xc11.q sramvss 0
vqb14_11 xarr.xr14.xc11.qb vdda 0
vq14_12 xarr.xr14.xc12.q vdda 0
vqb14_12 xarr.xr14.xc12.qb sramvss 0
vq14_13 xarr.xr14.xc13.q sramvss 0
vqb14_13 xarr.xr14.xc13.qb vdda 0
vq14_14 xarr.xr14.xc14.q vdda 0
vqb14_14 xarr.xr14.xc14.qb sramvss 0
vq14_15 xarr.xr14.xc15.q sramvss 0
vqb14_15 xarr.xr14.xc15.qb vdda 0
vq15_0 xarr.xr15.xc0.q sramvss 0
vqb15_0 xarr.xr15.xc0.qb vdda 0
vq15_1 xarr.xr15.xc1.q vdda 0
vqb15_1 xarr.xr15.xc1.qb sramvss 0
vq15_2 xarr.xr15.xc2.q sramvss 0
vqb15_2 xarr.xr15.xc2.qb vdda 0
vq15_3 xarr.xr15.xc3.q vdda 0
vqb15_3 xarr.xr15.xc3.qb sramvss 0
vq15_4 xarr.xr15.xc4.q sramvss 0
vqb15_4 xarr.xr15.xc4.qb vdda 0
vq15_5 xarr.xr15.xc5.q vdda 0
vqb15_5 xarr.xr15.xc5.qb sramvss 0
vq15_6 xarr.xr15.xc6.q sramvss 0
vqb15_6 xarr.xr15.xc6.qb vdda 0
vq15_7 xarr.xr15.xc7.q vdda 0
vqb15_7 xarr.xr15.xc7.qb sramvss 0
vq15_8 xarr.xr15.xc8.q sramvss 0
vqb15_8 xarr.xr15.xc8.qb vdda 0
vq15_9 xarr.xr15.xc9.q vdda 0
vqb15_9 xarr.xr15.xc9.qb sramvss 0
vq15_10 xarr.xr15.xc10.q sramvss 0
vqb15_10 xarr.xr15.xc10.qb vdda 0
vq15_11 xarr.xr15.xc11.q vdda 0
vqb15_11 xarr.xr15.xc11.qb sramvss 0
vq15_12 xarr.xr15.xc12.q sramvss 0
vqb15_12 xarr.xr15.xc12.qb vdda 0
vq15_13 xarr.xr15.xc13.q vdda 0
vqb15_13 xarr.xr15.xc13.qb sramvss 0
vq15_14 xarr.xr15.xc14.q sramvss 0
vqb15_14 xarr.xr15.xc14.qb vdda 0
vq15_15 xarr.xr15.xc15.q vdda 0
vqb15_15 xarr.xr15.xc15.qb sramvss 0

* settling detector
* settle is 1 while SramVSS and both clamp gates move by less than 2 V/s
* (0.2 mV in 100 us) and bias_ok is high. Its 100 us average must reach 0.9
* to stop the run, so a turning point of a waveform can't end it.
bsettle settle 0 v = (time > 50u) * (abs(ddt(v(sramvss))) < 2) * (abs(ddt(v(xbias.g1))) < 2)
+ * (abs(ddt(v(xbias.g2))) < 2) * (v(bias_ok) > 0.5 * v(vdd))
rsettle settle settled 100meg
csettle settled 0 1p

* starting guesses for the operating point
.nodeset v(sramvss)=0.4 v(xbias.vn)=0.25 v(xbias.vp)={vdd-0.3} v(xbias.vg)={vdd-0.45}
.nodeset v(xbias.vx)={vdd-0.06} v(xbias.start)={vdd} v(xbias.timer)={vdd}

.control
set wr_singlescale
set wr_vecnames

* operating point
* Solved at 80 C and carried to the corner's temperature by a DC sweep, as in
* the hold bench. Solved directly at sf, 1.08 V, 0 C, it landed on the dead
* state of the reference.
let corner_temp = $temp
let temp_step = (corner_temp - 80) / 16
save v(sramvss) v(xbias.g1) v(xbias.g2) v(xbias.start) @n.xbias.xptat.nsg13_lv_pmos[ids]
+ @n.xbias.xstartleak.nsg13_lv_pmos[ids] @n.xprobe.nsg13_lv_pmos[ids]
dc temp 80 $&corner_temp $&temp_step
let ref_op = @n.xbias.xptat.nsg13_lv_pmos[ids]
let leak_op = @n.xbias.xstartleak.nsg13_lv_pmos[ids]
let release_op = @n.xprobe.nsg13_lv_pmos[ids]
wrdata startup_op.txt v(sramvss) v(xbias.g1) v(xbias.g2) v(xbias.start) ref_op leak_op release_op

* ramp, then run until settled or 10 ms
save v(vdd) v(sleep) v(sramvss) v(xbias.g1) v(xbias.g2) v(xbias.start) v(bias_ok) v(settled) @n.xbias.xptat.nsg13_lv_pmos[ids]
stop when v(settled) > 0.9
tran 50n 10m 0 20u uic
let n = length(time) - 1
let dwell_us = 1e6 * time[n]
print dwell_us
let ref = @n.xbias.xptat.nsg13_lv_pmos[ids]
wrdata startup_ramp.txt v(vdd) v(sramvss) v(xbias.g1) v(xbias.g2) v(xbias.start) v(bias_ok) v(settled) ref
.endc

.end
