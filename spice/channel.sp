* channel: the DQ lane's channel from die pad to die pad (bench part, off-die; no rscale, cscale or wire load)
*
* Topology, from the controller's pad (tx) to the DRAM's pad (rx), three coupled lines
* (neighbour a1, victim, neighbour a2) side by side all the way:
*   controller package   4 sections of 10 ps, 45 ohm, mostly inductive coupling            40 ps
*   board trace         36 sections of 10 ps, 50 ohm, microstrip-like coupling           360 ps
*   via                  2 sections of  6 ps, 40 ohm (the reflecting via section)          12 ps
*   DRAM package         4 sections of 10 ps, 45 ohm, as the controller package            40 ps
* 46 sections, 452 ps of delay. The 200 fF of pad and ESD at each end are not in here (pad_esd).
*
* One section (chsec3) is an RLGC cell of one line per conductor:
*   series arm: L = z td, then r0 and three parallel R-L branches in series (skin effect,
*     R(f) = rs sqrt(f / 1 GHz) within 1.7% from 0.3 to 20 GHz; coefficients a_k from the fit
*     that tools/channel_fit.py prints, corners 0.6, 4 and 25 GHz);
*   shunt arm: C = td / z, and three series R-C branches (dielectric loss, G(f) = 2 pi f C tand
*     within 21% from 0.5 to 20 GHz; coefficients b_k from the same fit, corners 1, 5, 25 GHz).
*   coupling: mutual inductance K = kl between the victim's L and each neighbour's (kl^2 between
*     the two neighbours) and a capacitance kc C from the victim to each neighbour; each line's
*     ground capacitance is lowered by its coupling capacitance, so that each line alone has z.
*   Far-end crosstalk grows with (kl - kc) and the coupled length (near-end crosstalk with
*   kl + kc): package kl = 0.05, kc = 0.04 (package routing is mostly inductively coupled),
*   trace kl = 0.032, kc = 0.03 (nearly balanced, as a buried line), via kl = kc = 0.02. These
*   give about -33 dB for each neighbour at 8 GHz, -27 dB for both together (the
*   specification's window is -35 to -20 dB); kl - kc of 0.005 on the trace gave -23 dB for
*   both together, and package kl = 0.10, kc = 0.05 gave -16 dB.
* Why 10 ps sections: the ladder's cut-off is 1 / (pi td) = 32 GHz, four times the 8 GHz Nyquist
* frequency, and its phase error at 8 GHz is 1.1% (2 asin(w td / 2) against w td); shorter
* sections cost nodes in the lane.
* Loss: rs and tand set the insertion loss at 8 GHz with 50 ohm ports to 6.0 dB (the
* specification's window is 5.5 to 6.5 dB): trace rs = 0.303 ohm per section at 1 GHz,
* packages rs = 0.35 ohm, via rs = 0.05 ohm, tand = 0.02 throughout. At 8 GHz (AC runs of this
* ladder): lossless, 0.5 dB (the mismatch of the 45 ohm packages and the 40 ohm via); with
* conductor loss alone 4.0 dB; with dielectric loss alone 2.8 dB; with both 6.0 dB.
* The via's 40 ohm against the trace's 50 ohm reflects (50 - 40) / (50 + 40) = 11% of an edge.
* Cost: 8 nodes per line and section, 1104 nodes for the three lines. Measured alone on this
* machine at a 1 ps step: the channel bench's 4 ns transient takes 3 to 4 CPU seconds; 25 ns of
* this channel and the strobe pair together (1840 nodes) take 50 CPU seconds with ngspice's
* default sparse solver (about 20% less with .option klu, measured on 5 ns).

.subckt chsec3 a1 v a2 a1o vo a2o vss z=50 td=10p rs=0.3 tand=0.02 kl=0 kc=0
.param twopi=6.283185307 lx={z*td} cx={td/z} cm={kc*td/z}
+ ra0={0.399*rs} ra1={0.689*rs} ra2={1.647*rs} ra3={4.673*rs}
+ la1={0.689*rs/(twopi*0.6e9)} la2={1.647*rs/(twopi*4e9)} la3={4.673*rs/(twopi*25e9)}
+ cd1={1.717*cx*tand} cd2={0.676*cx*tand} cd3={1.586*cx*tand}
+ rd1={1/(twopi*1e9*cd1)} rd2={1/(twopi*5e9*cd2)} rd3={1/(twopi*25e9*cd3)}
* neighbour a1
La a1 na1 {lx}
Ra0 na1 na2 {ra0}
Ra1 na2 na3 {ra1}
Lsa1 na2 na3 {la1}
Ra2 na3 na4 {ra2}
Lsa2 na3 na4 {la2}
Ra3 na4 a1o {ra3}
Lsa3 na4 a1o {la3}
Ca a1o vss {cx-cm}
Cda1 a1o nda1 {cd1}
Rda1 nda1 vss {rd1}
Cda2 a1o nda2 {cd2}
Rda2 nda2 vss {rd2}
Cda3 a1o nda3 {cd3}
Rda3 nda3 vss {rd3}
* victim
Lv v nv1 {lx}
Rv0 nv1 nv2 {ra0}
Rv1 nv2 nv3 {ra1}
Lsv1 nv2 nv3 {la1}
Rv2 nv3 nv4 {ra2}
Lsv2 nv3 nv4 {la2}
Rv3 nv4 vo {ra3}
Lsv3 nv4 vo {la3}
Cv vo vss {cx-2*cm}
Cdv1 vo ndv1 {cd1}
Rdv1 ndv1 vss {rd1}
Cdv2 vo ndv2 {cd2}
Rdv2 ndv2 vss {rd2}
Cdv3 vo ndv3 {cd3}
Rdv3 ndv3 vss {rd3}
* neighbour a2
Lb a2 nb1 {lx}
Rb0 nb1 nb2 {ra0}
Rb1 nb2 nb3 {ra1}
Lsb1 nb2 nb3 {la1}
Rb2 nb3 nb4 {ra2}
Lsb2 nb3 nb4 {la2}
Rb3 nb4 a2o {ra3}
Lsb3 nb4 a2o {la3}
Cb a2o vss {cx-cm}
Cdb1 a2o ndb1 {cd1}
Rdb1 ndb1 vss {rd1}
Cdb2 a2o ndb2 {cd2}
Rdb2 ndb2 vss {rd2}
Cdb3 a2o ndb3 {cd3}
Rdb3 ndb3 vss {rd3}
* coupling
Kva La Lv {kl}
Kvb Lv Lb {kl}
Kab La Lb {kl*kl}
Cmva a1o vo {cm}
Cmvb vo a2o {cm}
.ends chsec3

* package (controller or DRAM): 4 sections of 10 ps at 45 ohm
.subckt chpkg a1 v a2 a1o vo a2o vss
X1 a1 v a2 p1a p1v p1b vss chsec3 z=45 td=10p rs=0.35 tand=0.02 kl=0.05 kc=0.04
X2 p1a p1v p1b p2a p2v p2b vss chsec3 z=45 td=10p rs=0.35 tand=0.02 kl=0.05 kc=0.04
X3 p2a p2v p2b p3a p3v p3b vss chsec3 z=45 td=10p rs=0.35 tand=0.02 kl=0.05 kc=0.04
X4 p3a p3v p3b a1o vo a2o vss chsec3 z=45 td=10p rs=0.35 tand=0.02 kl=0.05 kc=0.04
.ends chpkg

* a quarter of the board trace: 9 sections of 10 ps at 50 ohm
.subckt chtrace9 a1 v a2 a1o vo a2o vss
X1 a1 v a2 t1a t1v t1b vss chsec3 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X2 t1a t1v t1b t2a t2v t2b vss chsec3 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X3 t2a t2v t2b t3a t3v t3b vss chsec3 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X4 t3a t3v t3b t4a t4v t4b vss chsec3 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X5 t4a t4v t4b t5a t5v t5b vss chsec3 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X6 t5a t5v t5b t6a t6v t6b vss chsec3 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X7 t6a t6v t6b t7a t7v t7b vss chsec3 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X8 t7a t7v t7b t8a t8v t8b vss chsec3 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X9 t8a t8v t8b a1o vo a2o vss chsec3 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
.ends chtrace9

* the via to the DRAM's ball: 2 sections of 6 ps at 40 ohm, weakly coupled
.subckt chvia a1 v a2 a1o vo a2o vss
X1 a1 v a2 w1a w1v w1b vss chsec3 z=40 td=6p rs=0.05 tand=0.02 kl=0.02 kc=0.02
X2 w1a w1v w1b a1o vo a2o vss chsec3 z=40 td=6p rs=0.05 tand=0.02 kl=0.02 kc=0.02
.ends chvia

.subckt channel tx rx a1_tx a1_rx a2_tx a2_rx vss
Xcpkg a1_tx tx a2_tx c_a c_v c_b vss chpkg
Xt1 c_a c_v c_b q1a q1v q1b vss chtrace9
Xt2 q1a q1v q1b q2a q2v q2b vss chtrace9
Xt3 q2a q2v q2b q3a q3v q3b vss chtrace9
Xt4 q3a q3v q3b w_a w_v w_b vss chtrace9
Xvia w_a w_v w_b d_a d_v d_b vss chvia
Xdpkg d_a d_v d_b a1_rx rx a2_rx vss chpkg
.ends channel
