icdqlink txeye: one slice's transmit half through pads and channel into the far pad's real load
* A plain ngspice deck. benches/txeye.py runs it in the sign-off's run folder, where it writes
* the files included below: the sign-off's header and cells, the SPICE levels, this run's times
* (codes.spice), its code bits (codebits.spice) and the data sources (stimulus.spice).
*
* As the lane (benches/lane.sp) without the strobe path: slice A's dq_tx drives pad_a, which
* also carries slice A's idle receive half (termination off, four slicers' inputs in reset)
* and its 200 fF; the channel with both neighbours from 50 ohm bench sources, 50 ohm far ends;
* pad_b carries the receiving slice's dq_rx (termination on), its idle driver legs (the
* driver's four full legs and six third-legs a side, six full legs' worth, every gate at vss, as
* the lane's deck has them; the runs of this bench in docs/driver.md were made with seven full
* legs a side, the first driver's, about 2 fF more than the real load), its 200 fF and wire. The far slicers' clocks come from bench sources behind 50 ohm with real
* edges at trx, a fixed phase (benches/txeye.py: RX_CLOCK_DELAY), and enter through dq_rx's
* own clock buffer.
.include header.spice
.include cells.spice
.include levels.spice
.include codes.spice
.include stimulus.spice

* ---- supplies: each slice its own, ramped from 0 in 50 ps, transient from rest (uic)
vdda   vdd_a   0 pwl(0 0 50p {vdd})
vddqa  vddq_a  0 pwl(0 0 50p {vddq})
vddb   vdd_b   0 pwl(0 0 50p {vdd})
vddqb  vddq_b  0 pwl(0 0 50p {vddq})

* ---- bench clocks of the transmitter: 8, 4 and 2 GHz, full swing, real edges, behind 50 ohm
vck8   ck8_s   0 pulse(0 {vdd} {t8}  {tedge} {tedge} {62.5p-tedge}  125p)
vck8b  ck8b_s  0 pulse({vdd} 0 {t8}  {tedge} {tedge} {62.5p-tedge}  125p)
vck4   ck4_s   0 pulse(0 {vdd} {t8}  {tedge} {tedge} {125p-tedge}   250p)
vck4b  ck4b_s  0 pulse({vdd} 0 {t8}  {tedge} {tedge} {125p-tedge}   250p)
vck2   ck2_s   0 pulse(0 {vdd} {t8}  {tedge} {tedge} {250p-tedge}   500p)
vck2b  ck2b_s  0 pulse({vdd} 0 {t8}  {tedge} {tedge} {250p-tedge}   500p)
rck8   ck8_s  ck8   50
rck8b  ck8b_s ck8_b 50
rck4   ck4_s  ck4   50
rck4b  ck4b_s ck4_b 50
rck2   ck2_s  ck2   50
rck2b  ck2b_s ck2_b 50
* ---- bench clocks of the far slicers (8 GHz pair, 4 and 2 GHz for the 1:4s), behind 50 ohm
vrk8   rk8_s   0 pulse(0 {vdd} {trx}  {tedge} {tedge} {62.5p-tedge}  125p)
vrk8b  rk8b_s  0 pulse({vdd} 0 {trx}  {tedge} {tedge} {62.5p-tedge}  125p)
vrk4   rk4_s   0 pulse(0 {vdd} {trx+30p} {tedge} {tedge} {125p-tedge}   250p)
vrk2   rk2_s   0 pulse(0 {vdd} {trx+30p} {tedge} {tedge} {250p-tedge}   500p)
rrk8   rk8_s  rck8   50
rrk8b  rk8b_s rck8_b 50
rrk4   rk4_s  rck4   50
rrk2   rk2_s  rck2   50

.include codebits.spice

* ---- slice A: transmits; its idle receive half's parts on the pad
xa da7 da6 da5 da4 da3 da2 da1 da0 la7 la6 la5 la4 la3 la2 la1 la0
+ ck2 ck2_b ck4 ck4_b ck8 ck8_b
+ za4 za3 za2 za1 za0 zb4 zb3 zb2 zb1 zb0 zc4 zc3 zc2 zc1 zc0 zd4 zd3 zd2 zd1 zd0 fe2 fe1 fe0
+ pad_a vdd_a vddq_a 0 dq_tx
xat pad_a lo lo lo lo lo lo 0 termination
xas0 pad_a lo hi hi lo lo lo ia0 ia0b vdd_a 0 strongarm
xas1 pad_a lo hi hi lo lo lo ia1 ia1b vdd_a 0 strongarm
xas2 pad_a lo hi hi lo lo lo ia2 ia2b vdd_a 0 strongarm
xas3 pad_a lo hi hi lo lo lo ia3 ia3b vdd_a 0 strongarm
cwpa pad_a 0 {cwire*cscale}
xpa pad_a 0 pad_esd

* ---- slice B: its receive half (termination on, the slicers' trims at the middle code), its idle driver legs off
xb pad_b rck8 rck8_b rck4 rck2
+ r05 r04 r03 r02 r01 r00 r15 r14 r13 r12 r11 r10
+ r25 r24 r23 r22 r21 r20 r35 r34 r33 r32 r31 r30
+ t5 t4 t3 t2 t1 t0
+ hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo
+ qb15 qb14 qb13 qb12 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0
+ vdd_b vddq_b 0 dq_rx
xbu1 vddq_b pad_b 0 0 0 0 0 0 driver_leg
xbu2 vddq_b pad_b 0 0 0 0 0 0 driver_leg
xbu3 vddq_b pad_b 0 0 0 0 0 0 driver_leg
xbu4 vddq_b pad_b 0 0 0 0 0 0 driver_leg
xbu5 vddq_b pad_b 0 0 0 0 0 0 driver_leg3
xbu6 vddq_b pad_b 0 0 0 0 0 0 driver_leg3
xbu7 vddq_b pad_b 0 0 0 0 0 0 driver_leg3
xbu8 vddq_b pad_b 0 0 0 0 0 0 driver_leg3
xbu9 vddq_b pad_b 0 0 0 0 0 0 driver_leg3
xbu10 vddq_b pad_b 0 0 0 0 0 0 driver_leg3
xbd1 pad_b 0 0 0 0 0 0 0 driver_leg
xbd2 pad_b 0 0 0 0 0 0 0 driver_leg
xbd3 pad_b 0 0 0 0 0 0 0 driver_leg
xbd4 pad_b 0 0 0 0 0 0 0 driver_leg
xbd5 pad_b 0 0 0 0 0 0 0 driver_leg3
xbd6 pad_b 0 0 0 0 0 0 0 driver_leg3
xbd7 pad_b 0 0 0 0 0 0 0 driver_leg3
xbd8 pad_b 0 0 0 0 0 0 0 driver_leg3
xbd9 pad_b 0 0 0 0 0 0 0 driver_leg3
xbd10 pad_b 0 0 0 0 0 0 0 driver_leg3
cwpb pad_b 0 {cwire*cscale}
xpb pad_b 0 pad_esd
* the 1:4 outputs' load (the next stage's input, as a wire)
cq15 qb15 0 {cwire*cscale}
cq14 qb14 0 {cwire*cscale}
cq13 qb13 0 {cwire*cscale}
cq12 qb12 0 {cwire*cscale}
cq11 qb11 0 {cwire*cscale}
cq10 qb10 0 {cwire*cscale}
cq9 qb9 0 {cwire*cscale}
cq8 qb8 0 {cwire*cscale}
cq7 qb7 0 {cwire*cscale}
cq6 qb6 0 {cwire*cscale}
cq5 qb5 0 {cwire*cscale}
cq4 qb4 0 {cwire*cscale}
cq3 qb3 0 {cwire*cscale}
cq2 qb2 0 {cwire*cscale}
cq1 qb1 0 {cwire*cscale}
cq0 qb0 0 {cwire*cscale}

* ---- the channel, with the two neighbours (50 ohm bench sources, 50 ohm far ends)
xch pad_a pad_b n1_tx n1_rx n2_tx n2_rx 0 channel
rn1s n1_s n1_tx 50
rn2s n2_s n2_tx 50
rn1t n1_rx 0 50
rn2t n2_rx 0 50

.options klu
.save v(pad_a) v(pad_b)
.tran 1p {tstop} {tsave} {tmax} uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata txeye_waves.txt v(pad_a) v(pad_b)
.endc
.end
