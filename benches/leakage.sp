* leakage: current of the sleeping array into SramVSS at the settled level

* SramVSS at its settled level at ff, 1.32 V, 70 C with nominal models,
* which leaves 0.54 V across the cells
.param retention = 0.54
.param sramvss_level = {vdd - retention}
vdda vdda 0 {vdd}
vsram sramvss 0 {sramvss_level}
vbench vbench 0 {vdd}

* wordlines held low and bitlines precharged, through kit buffers
xbwl0 wl0 0 vbench 0 sg13g2_buf_2
xbwl1 wl1 0 vbench 0 sg13g2_buf_2
xbwl2 wl2 0 vbench 0 sg13g2_buf_2
xbwl3 wl3 0 vbench 0 sg13g2_buf_2
xbwl4 wl4 0 vbench 0 sg13g2_buf_2
xbwl5 wl5 0 vbench 0 sg13g2_buf_2
xbwl6 wl6 0 vbench 0 sg13g2_buf_2
xbwl7 wl7 0 vbench 0 sg13g2_buf_2
xbwl8 wl8 0 vbench 0 sg13g2_buf_2
xbwl9 wl9 0 vbench 0 sg13g2_buf_2
xbwl10 wl10 0 vbench 0 sg13g2_buf_2
xbwl11 wl11 0 vbench 0 sg13g2_buf_2
xbwl12 wl12 0 vbench 0 sg13g2_buf_2
xbwl13 wl13 0 vbench 0 sg13g2_buf_2
xbwl14 wl14 0 vbench 0 sg13g2_buf_2
xbwl15 wl15 0 vbench 0 sg13g2_buf_2
xbbl0 bl0 vbench vbench 0 sg13g2_buf_2
xbblb0 blb0 vbench vbench 0 sg13g2_buf_2
xbbl1 bl1 vbench vbench 0 sg13g2_buf_2
xbblb1 blb1 vbench vbench 0 sg13g2_buf_2
xbbl2 bl2 vbench vbench 0 sg13g2_buf_2
xbblb2 blb2 vbench vbench 0 sg13g2_buf_2
xbbl3 bl3 vbench vbench 0 sg13g2_buf_2
xbblb3 blb3 vbench vbench 0 sg13g2_buf_2
xbbl4 bl4 vbench vbench 0 sg13g2_buf_2
xbblb4 blb4 vbench vbench 0 sg13g2_buf_2
xbbl5 bl5 vbench vbench 0 sg13g2_buf_2
xbblb5 blb5 vbench vbench 0 sg13g2_buf_2
xbbl6 bl6 vbench vbench 0 sg13g2_buf_2
xbblb6 blb6 vbench vbench 0 sg13g2_buf_2
xbbl7 bl7 vbench vbench 0 sg13g2_buf_2
xbblb7 blb7 vbench vbench 0 sg13g2_buf_2
xbbl8 bl8 vbench vbench 0 sg13g2_buf_2
xbblb8 blb8 vbench vbench 0 sg13g2_buf_2
xbbl9 bl9 vbench vbench 0 sg13g2_buf_2
xbblb9 blb9 vbench vbench 0 sg13g2_buf_2
xbbl10 bl10 vbench vbench 0 sg13g2_buf_2
xbblb10 blb10 vbench vbench 0 sg13g2_buf_2
xbbl11 bl11 vbench vbench 0 sg13g2_buf_2
xbblb11 blb11 vbench vbench 0 sg13g2_buf_2
xbbl12 bl12 vbench vbench 0 sg13g2_buf_2
xbblb12 blb12 vbench vbench 0 sg13g2_buf_2
xbbl13 bl13 vbench vbench 0 sg13g2_buf_2
xbblb13 blb13 vbench vbench 0 sg13g2_buf_2
xbbl14 bl14 vbench vbench 0 sg13g2_buf_2
xbblb14 blb14 vbench vbench 0 sg13g2_buf_2
xbbl15 bl15 vbench vbench 0 sg13g2_buf_2
xbblb15 blb15 vbench vbench 0 sg13g2_buf_2

xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda sramvss 0 array

* checkerboard, each cell already at its held levels
.ic v(xarr.xr0.xc0.q)={vdd} v(xarr.xr0.xc0.qb)={sramvss_level} v(xarr.xr0.xc1.qb)={vdd} v(xarr.xr0.xc1.q)={sramvss_level} v(xarr.xr0.xc2.q)={vdd} v(xarr.xr0.xc2.qb)={sramvss_level} v(xarr.xr0.xc3.qb)={vdd} v(xarr.xr0.xc3.q)={sramvss_level} v(xarr.xr0.xc4.q)={vdd} v(xarr.xr0.xc4.qb)={sramvss_level} v(xarr.xr0.xc5.qb)={vdd} v(xarr.xr0.xc5.q)={sramvss_level} v(xarr.xr0.xc6.q)={vdd} v(xarr.xr0.xc6.qb)={sramvss_level} v(xarr.xr0.xc7.qb)={vdd} v(xarr.xr0.xc7.q)={sramvss_level} v(xarr.xr0.xc8.q)={vdd} v(xarr.xr0.xc8.qb)={sramvss_level} v(xarr.xr0.xc9.qb)={vdd} v(xarr.xr0.xc9.q)={sramvss_level} v(xarr.xr0.xc10.q)={vdd} v(xarr.xr0.xc10.qb)={sramvss_level} v(xarr.xr0.xc11.qb)={vdd} v(xarr.xr0.xc11.q)={sramvss_level} v(xarr.xr0.xc12.q)={vdd} v(xarr.xr0.xc12.qb)={sramvss_level} v(xarr.xr0.xc13.qb)={vdd} v(xarr.xr0.xc13.q)={sramvss_level} v(xarr.xr0.xc14.q)={vdd} v(xarr.xr0.xc14.qb)={sramvss_level} v(xarr.xr0.xc15.qb)={vdd} v(xarr.xr0.xc15.q)={sramvss_level}
.ic v(xarr.xr1.xc0.qb)={vdd} v(xarr.xr1.xc0.q)={sramvss_level} v(xarr.xr1.xc1.q)={vdd} v(xarr.xr1.xc1.qb)={sramvss_level} v(xarr.xr1.xc2.qb)={vdd} v(xarr.xr1.xc2.q)={sramvss_level} v(xarr.xr1.xc3.q)={vdd} v(xarr.xr1.xc3.qb)={sramvss_level} v(xarr.xr1.xc4.qb)={vdd} v(xarr.xr1.xc4.q)={sramvss_level} v(xarr.xr1.xc5.q)={vdd} v(xarr.xr1.xc5.qb)={sramvss_level} v(xarr.xr1.xc6.qb)={vdd} v(xarr.xr1.xc6.q)={sramvss_level} v(xarr.xr1.xc7.q)={vdd} v(xarr.xr1.xc7.qb)={sramvss_level} v(xarr.xr1.xc8.qb)={vdd} v(xarr.xr1.xc8.q)={sramvss_level} v(xarr.xr1.xc9.q)={vdd} v(xarr.xr1.xc9.qb)={sramvss_level} v(xarr.xr1.xc10.qb)={vdd} v(xarr.xr1.xc10.q)={sramvss_level} v(xarr.xr1.xc11.q)={vdd} v(xarr.xr1.xc11.qb)={sramvss_level} v(xarr.xr1.xc12.qb)={vdd} v(xarr.xr1.xc12.q)={sramvss_level} v(xarr.xr1.xc13.q)={vdd} v(xarr.xr1.xc13.qb)={sramvss_level} v(xarr.xr1.xc14.qb)={vdd} v(xarr.xr1.xc14.q)={sramvss_level} v(xarr.xr1.xc15.q)={vdd} v(xarr.xr1.xc15.qb)={sramvss_level}
.ic v(xarr.xr2.xc0.q)={vdd} v(xarr.xr2.xc0.qb)={sramvss_level} v(xarr.xr2.xc1.qb)={vdd} v(xarr.xr2.xc1.q)={sramvss_level} v(xarr.xr2.xc2.q)={vdd} v(xarr.xr2.xc2.qb)={sramvss_level} v(xarr.xr2.xc3.qb)={vdd} v(xarr.xr2.xc3.q)={sramvss_level} v(xarr.xr2.xc4.q)={vdd} v(xarr.xr2.xc4.qb)={sramvss_level} v(xarr.xr2.xc5.qb)={vdd} v(xarr.xr2.xc5.q)={sramvss_level} v(xarr.xr2.xc6.q)={vdd} v(xarr.xr2.xc6.qb)={sramvss_level} v(xarr.xr2.xc7.qb)={vdd} v(xarr.xr2.xc7.q)={sramvss_level} v(xarr.xr2.xc8.q)={vdd} v(xarr.xr2.xc8.qb)={sramvss_level} v(xarr.xr2.xc9.qb)={vdd} v(xarr.xr2.xc9.q)={sramvss_level} v(xarr.xr2.xc10.q)={vdd} v(xarr.xr2.xc10.qb)={sramvss_level} v(xarr.xr2.xc11.qb)={vdd} v(xarr.xr2.xc11.q)={sramvss_level} v(xarr.xr2.xc12.q)={vdd} v(xarr.xr2.xc12.qb)={sramvss_level} v(xarr.xr2.xc13.qb)={vdd} v(xarr.xr2.xc13.q)={sramvss_level} v(xarr.xr2.xc14.q)={vdd} v(xarr.xr2.xc14.qb)={sramvss_level} v(xarr.xr2.xc15.qb)={vdd} v(xarr.xr2.xc15.q)={sramvss_level}
.ic v(xarr.xr3.xc0.qb)={vdd} v(xarr.xr3.xc0.q)={sramvss_level} v(xarr.xr3.xc1.q)={vdd} v(xarr.xr3.xc1.qb)={sramvss_level} v(xarr.xr3.xc2.qb)={vdd} v(xarr.xr3.xc2.q)={sramvss_level} v(xarr.xr3.xc3.q)={vdd} v(xarr.xr3.xc3.qb)={sramvss_level} v(xarr.xr3.xc4.qb)={vdd} v(xarr.xr3.xc4.q)={sramvss_level} v(xarr.xr3.xc5.q)={vdd} v(xarr.xr3.xc5.qb)={sramvss_level} v(xarr.xr3.xc6.qb)={vdd} v(xarr.xr3.xc6.q)={sramvss_level} v(xarr.xr3.xc7.q)={vdd} v(xarr.xr3.xc7.qb)={sramvss_level} v(xarr.xr3.xc8.qb)={vdd} v(xarr.xr3.xc8.q)={sramvss_level} v(xarr.xr3.xc9.q)={vdd} v(xarr.xr3.xc9.qb)={sramvss_level} v(xarr.xr3.xc10.qb)={vdd} v(xarr.xr3.xc10.q)={sramvss_level} v(xarr.xr3.xc11.q)={vdd} v(xarr.xr3.xc11.qb)={sramvss_level} v(xarr.xr3.xc12.qb)={vdd} v(xarr.xr3.xc12.q)={sramvss_level} v(xarr.xr3.xc13.q)={vdd} v(xarr.xr3.xc13.qb)={sramvss_level} v(xarr.xr3.xc14.qb)={vdd} v(xarr.xr3.xc14.q)={sramvss_level} v(xarr.xr3.xc15.q)={vdd} v(xarr.xr3.xc15.qb)={sramvss_level}
.ic v(xarr.xr4.xc0.q)={vdd} v(xarr.xr4.xc0.qb)={sramvss_level} v(xarr.xr4.xc1.qb)={vdd} v(xarr.xr4.xc1.q)={sramvss_level} v(xarr.xr4.xc2.q)={vdd} v(xarr.xr4.xc2.qb)={sramvss_level} v(xarr.xr4.xc3.qb)={vdd} v(xarr.xr4.xc3.q)={sramvss_level} v(xarr.xr4.xc4.q)={vdd} v(xarr.xr4.xc4.qb)={sramvss_level} v(xarr.xr4.xc5.qb)={vdd} v(xarr.xr4.xc5.q)={sramvss_level} v(xarr.xr4.xc6.q)={vdd} v(xarr.xr4.xc6.qb)={sramvss_level} v(xarr.xr4.xc7.qb)={vdd} v(xarr.xr4.xc7.q)={sramvss_level} v(xarr.xr4.xc8.q)={vdd} v(xarr.xr4.xc8.qb)={sramvss_level} v(xarr.xr4.xc9.qb)={vdd} v(xarr.xr4.xc9.q)={sramvss_level} v(xarr.xr4.xc10.q)={vdd} v(xarr.xr4.xc10.qb)={sramvss_level} v(xarr.xr4.xc11.qb)={vdd} v(xarr.xr4.xc11.q)={sramvss_level} v(xarr.xr4.xc12.q)={vdd} v(xarr.xr4.xc12.qb)={sramvss_level} v(xarr.xr4.xc13.qb)={vdd} v(xarr.xr4.xc13.q)={sramvss_level} v(xarr.xr4.xc14.q)={vdd} v(xarr.xr4.xc14.qb)={sramvss_level} v(xarr.xr4.xc15.qb)={vdd} v(xarr.xr4.xc15.q)={sramvss_level}
.ic v(xarr.xr5.xc0.qb)={vdd} v(xarr.xr5.xc0.q)={sramvss_level} v(xarr.xr5.xc1.q)={vdd} v(xarr.xr5.xc1.qb)={sramvss_level} v(xarr.xr5.xc2.qb)={vdd} v(xarr.xr5.xc2.q)={sramvss_level} v(xarr.xr5.xc3.q)={vdd} v(xarr.xr5.xc3.qb)={sramvss_level} v(xarr.xr5.xc4.qb)={vdd} v(xarr.xr5.xc4.q)={sramvss_level} v(xarr.xr5.xc5.q)={vdd} v(xarr.xr5.xc5.qb)={sramvss_level} v(xarr.xr5.xc6.qb)={vdd} v(xarr.xr5.xc6.q)={sramvss_level} v(xarr.xr5.xc7.q)={vdd} v(xarr.xr5.xc7.qb)={sramvss_level} v(xarr.xr5.xc8.qb)={vdd} v(xarr.xr5.xc8.q)={sramvss_level} v(xarr.xr5.xc9.q)={vdd} v(xarr.xr5.xc9.qb)={sramvss_level} v(xarr.xr5.xc10.qb)={vdd} v(xarr.xr5.xc10.q)={sramvss_level} v(xarr.xr5.xc11.q)={vdd} v(xarr.xr5.xc11.qb)={sramvss_level} v(xarr.xr5.xc12.qb)={vdd} v(xarr.xr5.xc12.q)={sramvss_level} v(xarr.xr5.xc13.q)={vdd} v(xarr.xr5.xc13.qb)={sramvss_level} v(xarr.xr5.xc14.qb)={vdd} v(xarr.xr5.xc14.q)={sramvss_level} v(xarr.xr5.xc15.q)={vdd} v(xarr.xr5.xc15.qb)={sramvss_level}
.ic v(xarr.xr6.xc0.q)={vdd} v(xarr.xr6.xc0.qb)={sramvss_level} v(xarr.xr6.xc1.qb)={vdd} v(xarr.xr6.xc1.q)={sramvss_level} v(xarr.xr6.xc2.q)={vdd} v(xarr.xr6.xc2.qb)={sramvss_level} v(xarr.xr6.xc3.qb)={vdd} v(xarr.xr6.xc3.q)={sramvss_level} v(xarr.xr6.xc4.q)={vdd} v(xarr.xr6.xc4.qb)={sramvss_level} v(xarr.xr6.xc5.qb)={vdd} v(xarr.xr6.xc5.q)={sramvss_level} v(xarr.xr6.xc6.q)={vdd} v(xarr.xr6.xc6.qb)={sramvss_level} v(xarr.xr6.xc7.qb)={vdd} v(xarr.xr6.xc7.q)={sramvss_level} v(xarr.xr6.xc8.q)={vdd} v(xarr.xr6.xc8.qb)={sramvss_level} v(xarr.xr6.xc9.qb)={vdd} v(xarr.xr6.xc9.q)={sramvss_level} v(xarr.xr6.xc10.q)={vdd} v(xarr.xr6.xc10.qb)={sramvss_level} v(xarr.xr6.xc11.qb)={vdd} v(xarr.xr6.xc11.q)={sramvss_level} v(xarr.xr6.xc12.q)={vdd} v(xarr.xr6.xc12.qb)={sramvss_level} v(xarr.xr6.xc13.qb)={vdd} v(xarr.xr6.xc13.q)={sramvss_level} v(xarr.xr6.xc14.q)={vdd} v(xarr.xr6.xc14.qb)={sramvss_level} v(xarr.xr6.xc15.qb)={vdd} v(xarr.xr6.xc15.q)={sramvss_level}
.ic v(xarr.xr7.xc0.qb)={vdd} v(xarr.xr7.xc0.q)={sramvss_level} v(xarr.xr7.xc1.q)={vdd} v(xarr.xr7.xc1.qb)={sramvss_level} v(xarr.xr7.xc2.qb)={vdd} v(xarr.xr7.xc2.q)={sramvss_level} v(xarr.xr7.xc3.q)={vdd} v(xarr.xr7.xc3.qb)={sramvss_level} v(xarr.xr7.xc4.qb)={vdd} v(xarr.xr7.xc4.q)={sramvss_level} v(xarr.xr7.xc5.q)={vdd} v(xarr.xr7.xc5.qb)={sramvss_level} v(xarr.xr7.xc6.qb)={vdd} v(xarr.xr7.xc6.q)={sramvss_level} v(xarr.xr7.xc7.q)={vdd} v(xarr.xr7.xc7.qb)={sramvss_level} v(xarr.xr7.xc8.qb)={vdd} v(xarr.xr7.xc8.q)={sramvss_level} v(xarr.xr7.xc9.q)={vdd} v(xarr.xr7.xc9.qb)={sramvss_level} v(xarr.xr7.xc10.qb)={vdd} v(xarr.xr7.xc10.q)={sramvss_level} v(xarr.xr7.xc11.q)={vdd} v(xarr.xr7.xc11.qb)={sramvss_level} v(xarr.xr7.xc12.qb)={vdd} v(xarr.xr7.xc12.q)={sramvss_level} v(xarr.xr7.xc13.q)={vdd} v(xarr.xr7.xc13.qb)={sramvss_level} v(xarr.xr7.xc14.qb)={vdd} v(xarr.xr7.xc14.q)={sramvss_level} v(xarr.xr7.xc15.q)={vdd} v(xarr.xr7.xc15.qb)={sramvss_level}
.ic v(xarr.xr8.xc0.q)={vdd} v(xarr.xr8.xc0.qb)={sramvss_level} v(xarr.xr8.xc1.qb)={vdd} v(xarr.xr8.xc1.q)={sramvss_level} v(xarr.xr8.xc2.q)={vdd} v(xarr.xr8.xc2.qb)={sramvss_level} v(xarr.xr8.xc3.qb)={vdd} v(xarr.xr8.xc3.q)={sramvss_level} v(xarr.xr8.xc4.q)={vdd} v(xarr.xr8.xc4.qb)={sramvss_level} v(xarr.xr8.xc5.qb)={vdd} v(xarr.xr8.xc5.q)={sramvss_level} v(xarr.xr8.xc6.q)={vdd} v(xarr.xr8.xc6.qb)={sramvss_level} v(xarr.xr8.xc7.qb)={vdd} v(xarr.xr8.xc7.q)={sramvss_level} v(xarr.xr8.xc8.q)={vdd} v(xarr.xr8.xc8.qb)={sramvss_level} v(xarr.xr8.xc9.qb)={vdd} v(xarr.xr8.xc9.q)={sramvss_level} v(xarr.xr8.xc10.q)={vdd} v(xarr.xr8.xc10.qb)={sramvss_level} v(xarr.xr8.xc11.qb)={vdd} v(xarr.xr8.xc11.q)={sramvss_level} v(xarr.xr8.xc12.q)={vdd} v(xarr.xr8.xc12.qb)={sramvss_level} v(xarr.xr8.xc13.qb)={vdd} v(xarr.xr8.xc13.q)={sramvss_level} v(xarr.xr8.xc14.q)={vdd} v(xarr.xr8.xc14.qb)={sramvss_level} v(xarr.xr8.xc15.qb)={vdd} v(xarr.xr8.xc15.q)={sramvss_level}
.ic v(xarr.xr9.xc0.qb)={vdd} v(xarr.xr9.xc0.q)={sramvss_level} v(xarr.xr9.xc1.q)={vdd} v(xarr.xr9.xc1.qb)={sramvss_level} v(xarr.xr9.xc2.qb)={vdd} v(xarr.xr9.xc2.q)={sramvss_level} v(xarr.xr9.xc3.q)={vdd} v(xarr.xr9.xc3.qb)={sramvss_level} v(xarr.xr9.xc4.qb)={vdd} v(xarr.xr9.xc4.q)={sramvss_level} v(xarr.xr9.xc5.q)={vdd} v(xarr.xr9.xc5.qb)={sramvss_level} v(xarr.xr9.xc6.qb)={vdd} v(xarr.xr9.xc6.q)={sramvss_level} v(xarr.xr9.xc7.q)={vdd} v(xarr.xr9.xc7.qb)={sramvss_level} v(xarr.xr9.xc8.qb)={vdd} v(xarr.xr9.xc8.q)={sramvss_level} v(xarr.xr9.xc9.q)={vdd} v(xarr.xr9.xc9.qb)={sramvss_level} v(xarr.xr9.xc10.qb)={vdd} v(xarr.xr9.xc10.q)={sramvss_level} v(xarr.xr9.xc11.q)={vdd} v(xarr.xr9.xc11.qb)={sramvss_level} v(xarr.xr9.xc12.qb)={vdd} v(xarr.xr9.xc12.q)={sramvss_level} v(xarr.xr9.xc13.q)={vdd} v(xarr.xr9.xc13.qb)={sramvss_level} v(xarr.xr9.xc14.qb)={vdd} v(xarr.xr9.xc14.q)={sramvss_level} v(xarr.xr9.xc15.q)={vdd} v(xarr.xr9.xc15.qb)={sramvss_level}
.ic v(xarr.xr10.xc0.q)={vdd} v(xarr.xr10.xc0.qb)={sramvss_level} v(xarr.xr10.xc1.qb)={vdd} v(xarr.xr10.xc1.q)={sramvss_level} v(xarr.xr10.xc2.q)={vdd} v(xarr.xr10.xc2.qb)={sramvss_level} v(xarr.xr10.xc3.qb)={vdd} v(xarr.xr10.xc3.q)={sramvss_level} v(xarr.xr10.xc4.q)={vdd} v(xarr.xr10.xc4.qb)={sramvss_level} v(xarr.xr10.xc5.qb)={vdd} v(xarr.xr10.xc5.q)={sramvss_level} v(xarr.xr10.xc6.q)={vdd} v(xarr.xr10.xc6.qb)={sramvss_level} v(xarr.xr10.xc7.qb)={vdd} v(xarr.xr10.xc7.q)={sramvss_level} v(xarr.xr10.xc8.q)={vdd} v(xarr.xr10.xc8.qb)={sramvss_level} v(xarr.xr10.xc9.qb)={vdd} v(xarr.xr10.xc9.q)={sramvss_level} v(xarr.xr10.xc10.q)={vdd} v(xarr.xr10.xc10.qb)={sramvss_level} v(xarr.xr10.xc11.qb)={vdd} v(xarr.xr10.xc11.q)={sramvss_level} v(xarr.xr10.xc12.q)={vdd} v(xarr.xr10.xc12.qb)={sramvss_level} v(xarr.xr10.xc13.qb)={vdd} v(xarr.xr10.xc13.q)={sramvss_level} v(xarr.xr10.xc14.q)={vdd} v(xarr.xr10.xc14.qb)={sramvss_level} v(xarr.xr10.xc15.qb)={vdd} v(xarr.xr10.xc15.q)={sramvss_level}
.ic v(xarr.xr11.xc0.qb)={vdd} v(xarr.xr11.xc0.q)={sramvss_level} v(xarr.xr11.xc1.q)={vdd} v(xarr.xr11.xc1.qb)={sramvss_level} v(xarr.xr11.xc2.qb)={vdd} v(xarr.xr11.xc2.q)={sramvss_level} v(xarr.xr11.xc3.q)={vdd} v(xarr.xr11.xc3.qb)={sramvss_level} v(xarr.xr11.xc4.qb)={vdd} v(xarr.xr11.xc4.q)={sramvss_level} v(xarr.xr11.xc5.q)={vdd} v(xarr.xr11.xc5.qb)={sramvss_level} v(xarr.xr11.xc6.qb)={vdd} v(xarr.xr11.xc6.q)={sramvss_level} v(xarr.xr11.xc7.q)={vdd} v(xarr.xr11.xc7.qb)={sramvss_level} v(xarr.xr11.xc8.qb)={vdd} v(xarr.xr11.xc8.q)={sramvss_level} v(xarr.xr11.xc9.q)={vdd} v(xarr.xr11.xc9.qb)={sramvss_level} v(xarr.xr11.xc10.qb)={vdd} v(xarr.xr11.xc10.q)={sramvss_level} v(xarr.xr11.xc11.q)={vdd} v(xarr.xr11.xc11.qb)={sramvss_level} v(xarr.xr11.xc12.qb)={vdd} v(xarr.xr11.xc12.q)={sramvss_level} v(xarr.xr11.xc13.q)={vdd} v(xarr.xr11.xc13.qb)={sramvss_level} v(xarr.xr11.xc14.qb)={vdd} v(xarr.xr11.xc14.q)={sramvss_level} v(xarr.xr11.xc15.q)={vdd} v(xarr.xr11.xc15.qb)={sramvss_level}
.ic v(xarr.xr12.xc0.q)={vdd} v(xarr.xr12.xc0.qb)={sramvss_level} v(xarr.xr12.xc1.qb)={vdd} v(xarr.xr12.xc1.q)={sramvss_level} v(xarr.xr12.xc2.q)={vdd} v(xarr.xr12.xc2.qb)={sramvss_level} v(xarr.xr12.xc3.qb)={vdd} v(xarr.xr12.xc3.q)={sramvss_level} v(xarr.xr12.xc4.q)={vdd} v(xarr.xr12.xc4.qb)={sramvss_level} v(xarr.xr12.xc5.qb)={vdd} v(xarr.xr12.xc5.q)={sramvss_level} v(xarr.xr12.xc6.q)={vdd} v(xarr.xr12.xc6.qb)={sramvss_level} v(xarr.xr12.xc7.qb)={vdd} v(xarr.xr12.xc7.q)={sramvss_level} v(xarr.xr12.xc8.q)={vdd} v(xarr.xr12.xc8.qb)={sramvss_level} v(xarr.xr12.xc9.qb)={vdd} v(xarr.xr12.xc9.q)={sramvss_level} v(xarr.xr12.xc10.q)={vdd} v(xarr.xr12.xc10.qb)={sramvss_level} v(xarr.xr12.xc11.qb)={vdd} v(xarr.xr12.xc11.q)={sramvss_level} v(xarr.xr12.xc12.q)={vdd} v(xarr.xr12.xc12.qb)={sramvss_level} v(xarr.xr12.xc13.qb)={vdd} v(xarr.xr12.xc13.q)={sramvss_level} v(xarr.xr12.xc14.q)={vdd} v(xarr.xr12.xc14.qb)={sramvss_level} v(xarr.xr12.xc15.qb)={vdd} v(xarr.xr12.xc15.q)={sramvss_level}
.ic v(xarr.xr13.xc0.qb)={vdd} v(xarr.xr13.xc0.q)={sramvss_level} v(xarr.xr13.xc1.q)={vdd} v(xarr.xr13.xc1.qb)={sramvss_level} v(xarr.xr13.xc2.qb)={vdd} v(xarr.xr13.xc2.q)={sramvss_level} v(xarr.xr13.xc3.q)={vdd} v(xarr.xr13.xc3.qb)={sramvss_level} v(xarr.xr13.xc4.qb)={vdd} v(xarr.xr13.xc4.q)={sramvss_level} v(xarr.xr13.xc5.q)={vdd} v(xarr.xr13.xc5.qb)={sramvss_level} v(xarr.xr13.xc6.qb)={vdd} v(xarr.xr13.xc6.q)={sramvss_level} v(xarr.xr13.xc7.q)={vdd} v(xarr.xr13.xc7.qb)={sramvss_level} v(xarr.xr13.xc8.qb)={vdd} v(xarr.xr13.xc8.q)={sramvss_level} v(xarr.xr13.xc9.q)={vdd} v(xarr.xr13.xc9.qb)={sramvss_level} v(xarr.xr13.xc10.qb)={vdd} v(xarr.xr13.xc10.q)={sramvss_level} v(xarr.xr13.xc11.q)={vdd} v(xarr.xr13.xc11.qb)={sramvss_level} v(xarr.xr13.xc12.qb)={vdd} v(xarr.xr13.xc12.q)={sramvss_level} v(xarr.xr13.xc13.q)={vdd} v(xarr.xr13.xc13.qb)={sramvss_level} v(xarr.xr13.xc14.qb)={vdd} v(xarr.xr13.xc14.q)={sramvss_level} v(xarr.xr13.xc15.q)={vdd} v(xarr.xr13.xc15.qb)={sramvss_level}
.ic v(xarr.xr14.xc0.q)={vdd} v(xarr.xr14.xc0.qb)={sramvss_level} v(xarr.xr14.xc1.qb)={vdd} v(xarr.xr14.xc1.q)={sramvss_level} v(xarr.xr14.xc2.q)={vdd} v(xarr.xr14.xc2.qb)={sramvss_level} v(xarr.xr14.xc3.qb)={vdd} v(xarr.xr14.xc3.q)={sramvss_level} v(xarr.xr14.xc4.q)={vdd} v(xarr.xr14.xc4.qb)={sramvss_level} v(xarr.xr14.xc5.qb)={vdd} v(xarr.xr14.xc5.q)={sramvss_level} v(xarr.xr14.xc6.q)={vdd} v(xarr.xr14.xc6.qb)={sramvss_level} v(xarr.xr14.xc7.qb)={vdd} v(xarr.xr14.xc7.q)={sramvss_level} v(xarr.xr14.xc8.q)={vdd} v(xarr.xr14.xc8.qb)={sramvss_level} v(xarr.xr14.xc9.qb)={vdd} v(xarr.xr14.xc9.q)={sramvss_level} v(xarr.xr14.xc10.q)={vdd} v(xarr.xr14.xc10.qb)={sramvss_level} v(xarr.xr14.xc11.qb)={vdd} v(xarr.xr14.xc11.q)={sramvss_level} v(xarr.xr14.xc12.q)={vdd} v(xarr.xr14.xc12.qb)={sramvss_level} v(xarr.xr14.xc13.qb)={vdd} v(xarr.xr14.xc13.q)={sramvss_level} v(xarr.xr14.xc14.q)={vdd} v(xarr.xr14.xc14.qb)={sramvss_level} v(xarr.xr14.xc15.qb)={vdd} v(xarr.xr14.xc15.q)={sramvss_level}
.ic v(xarr.xr15.xc0.qb)={vdd} v(xarr.xr15.xc0.q)={sramvss_level} v(xarr.xr15.xc1.q)={vdd} v(xarr.xr15.xc1.qb)={sramvss_level} v(xarr.xr15.xc2.qb)={vdd} v(xarr.xr15.xc2.q)={sramvss_level} v(xarr.xr15.xc3.q)={vdd} v(xarr.xr15.xc3.qb)={sramvss_level} v(xarr.xr15.xc4.qb)={vdd} v(xarr.xr15.xc4.q)={sramvss_level} v(xarr.xr15.xc5.q)={vdd} v(xarr.xr15.xc5.qb)={sramvss_level} v(xarr.xr15.xc6.qb)={vdd} v(xarr.xr15.xc6.q)={sramvss_level} v(xarr.xr15.xc7.q)={vdd} v(xarr.xr15.xc7.qb)={sramvss_level} v(xarr.xr15.xc8.qb)={vdd} v(xarr.xr15.xc8.q)={sramvss_level} v(xarr.xr15.xc9.q)={vdd} v(xarr.xr15.xc9.qb)={sramvss_level} v(xarr.xr15.xc10.qb)={vdd} v(xarr.xr15.xc10.q)={sramvss_level} v(xarr.xr15.xc11.q)={vdd} v(xarr.xr15.xc11.qb)={sramvss_level} v(xarr.xr15.xc12.qb)={vdd} v(xarr.xr15.xc12.q)={sramvss_level} v(xarr.xr15.xc13.q)={vdd} v(xarr.xr15.xc13.qb)={sramvss_level} v(xarr.xr15.xc14.qb)={vdd} v(xarr.xr15.xc14.q)={sramvss_level} v(xarr.xr15.xc15.q)={vdd} v(xarr.xr15.xc15.qb)={sramvss_level}

.control
save i(vsram) i(vdda)
tran 20n 20u 0 1u uic
meas tran sramvss_current avg i(vsram) from=15u to=20u
meas tran vdda_current avg i(vdda) from=15u to=20u
let current_na = 1e9 * sramvss_current
let vdda_na = -1e9 * vdda_current
print current_na vdda_na
.endc

.end
