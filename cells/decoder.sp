* wellsleep row decoder, wordline drivers and access timing chains

* local gates
.subckt dec_inv a y vdd vss wn=0.30u wp=0.60u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends dec_inv

.subckt dec_nand2 a b y vdd vss wn=0.60u wp=0.60u
xn1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xn2 n1 b vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends dec_nand2

.subckt dec_nand3 a b c y vdd vss wn=0.90u wp=0.60u
xn1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xn2 n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u
xn3 n2 c vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xp3 y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends dec_nand3

.subckt dec_nor2 a b y vdd vss wn=0.30u wp=1.20u
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u
xp1 y a n1 vdd sg13_lv_pmos w={wp} l=0.13u
xp2 n1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends dec_nor2

* Slow stage for the delay chains. Long devices give a delay per stage that
* tracks the periphery's own gates over the corners, with few stages.
.subckt dec_slow a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.30u l=0.50u
xp y a vdd vdd sg13_lv_pmos w=0.60u l=0.50u
.ends dec_slow

* row driver, NAND3 of two predecoded lines and wl_en, then the wordline inverter
.subckt dec_row pa pb en wl vdd vss
xg pa pb en wlb vdd vss dec_nand3
* 32 access gates and 9 fF of wire, about 20 fF: rise near 0.1 ns at ss
xd wlb wl vdd vss dec_inv wn=0.60u wp=1.60u
.ends dec_row

.subckt decoder clk a0 a1 a2 a3 ce we sleep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wr_en sae pre_n vdd vss

* address complements and predecode, a1:a0 and a3:a2
xia0 a0 a0n vdd vss dec_inv
xia1 a1 a1n vdd vss dec_inv
xia2 a2 a2n vdd vss dec_inv
xia3 a3 a3n vdd vss dec_inv
xpa0 a0n a1n pa0n vdd vss dec_nand2
xpa1 a0  a1n pa1n vdd vss dec_nand2
xpa2 a0n a1  pa2n vdd vss dec_nand2
xpa3 a0  a1  pa3n vdd vss dec_nand2
xpb0 a2n a3n pb0n vdd vss dec_nand2
xpb1 a2  a3n pb1n vdd vss dec_nand2
xpb2 a2n a3  pb2n vdd vss dec_nand2
xpb3 a2  a3  pb3n vdd vss dec_nand2
* each predecoded line drives four row gates
xqa0 pa0n pa0 vdd vss dec_inv wn=0.60u wp=1.20u
xqa1 pa1n pa1 vdd vss dec_inv wn=0.60u wp=1.20u
xqa2 pa2n pa2 vdd vss dec_inv wn=0.60u wp=1.20u
xqa3 pa3n pa3 vdd vss dec_inv wn=0.60u wp=1.20u
xqb0 pb0n pb0 vdd vss dec_inv wn=0.60u wp=1.20u
xqb1 pb1n pb1 vdd vss dec_inv wn=0.60u wp=1.20u
xqb2 pb2n pb2 vdd vss dec_inv wn=0.60u wp=1.20u
xqb3 pb3n pb3 vdd vss dec_inv wn=0.60u wp=1.20u

* Clock buffer, gated by !sleep so the periphery stays static and the
* bitlines precharged while asleep. sleep comes from a falling-edge register
* and settles while clk is low, when the NAND output is high anyway, so the
* gate can't glitch.
xsl sleep sleepn vdd vss dec_inv
xck0 clk sleepn clkn vdd vss dec_nand2
xck1 clkn clkb vdd vss dec_inv wn=0.60u wp=1.20u

* Address settle delay. The wordlines open only after this chain, which must
* cover the controller's clock-to-output delay, its clock tree and output
* buffers, and predecode at every corner, so no decode glitch reaches a
* wordline. At ss, 1.08 V, 0 C wl_en rises 1.6 ns after clk and an address
* arriving up to 1.5 ns after clk leaves the old row shut.
* At ff, 1.32 V, 70 C an address within 1.5 ns of the clock can open the
* previous word's wordline and write the new data into it.
xd1 clkb d1 vdd vss dec_slow
xd2 d1 d2 vdd vss dec_slow
xd3 d2 d3 vdd vss dec_slow
xd4 d3 d4 vdd vss dec_slow
xd5 d4 d5 vdd vss dec_slow
xd6 d5 clkd vdd vss dec_slow

* wl_en from the delayed rise to the falling clock, gated by ce and !sleep
xe1 clkb clkd ce ennand vdd vss dec_nand3
xe2 ennand en0 vdd vss dec_inv
xe3 en0 sleepn wlenn vdd vss dec_nand2 wn=0.90u wp=0.90u
* wl_en fans out to 16 row gates
xe4 wlenn wl_en vdd vss dec_inv wn=1.20u wp=2.40u

* rows
xr0  pa0 pb0 wl_en wl0  vdd vss dec_row
xr1  pa1 pb0 wl_en wl1  vdd vss dec_row
xr2  pa2 pb0 wl_en wl2  vdd vss dec_row
xr3  pa3 pb0 wl_en wl3  vdd vss dec_row
xr4  pa0 pb1 wl_en wl4  vdd vss dec_row
xr5  pa1 pb1 wl_en wl5  vdd vss dec_row
xr6  pa2 pb1 wl_en wl6  vdd vss dec_row
xr7  pa3 pb1 wl_en wl7  vdd vss dec_row
xr8  pa0 pb2 wl_en wl8  vdd vss dec_row
xr9  pa1 pb2 wl_en wl9  vdd vss dec_row
xr10 pa2 pb2 wl_en wl10 vdd vss dec_row
xr11 pa3 pb2 wl_en wl11 vdd vss dec_row
xr12 pa0 pb3 wl_en wl12 vdd vss dec_row
xr13 pa1 pb3 wl_en wl13 vdd vss dec_row
xr14 pa2 pb3 wl_en wl14 vdd vss dec_row
xr15 pa3 pb3 wl_en wl15 vdd vss dec_row

* Write strobe from wl_en, so the driver never acts on last cycle's we and d
* while the input registers change.
xw1 wl_en we wrn vdd vss dec_nand2
* 16 column drivers
xw2 wrn wr_en vdd vss dec_inv wn=1.20u wp=2.40u

* Sense enable after the bitline split delay, reads only, falling with wl_en
xwe we wen vdd vss dec_inv
xs1 wl_en s1 vdd vss dec_slow
xs2 s1 s2 vdd vss dec_slow
xs3 s2 s3 vdd vss dec_slow
xs4 s3 s4 vdd vss dec_slow
xs5 wl_en s4 wen saen vdd vss dec_nand3
* 16 sense amplifier tails
xs6 saen sae vdd vss dec_inv wn=1.60u wp=3.20u

* Precharge off (pre_n high) while clk is high and until wl_en and wr_en have
* fallen, plus two gate delays for the far end of the wordline.
xp1 wl_en pd1 vdd vss dec_inv
xp2 pd1 pd2 vdd vss dec_inv
xp3 wl_en pd2 pwn vdd vss dec_nor2
xp4 pwn clkn pren0 vdd vss dec_nand2
xp5 pren0 prec vdd vss dec_inv
* 48 precharge and equaliser gates
xp6 prec pre_n vdd vss dec_inv wn=1.20u wp=2.40u
.ends decoder
