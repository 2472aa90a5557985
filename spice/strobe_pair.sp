* strobe_pair: the forwarded strobe's two lines from die pads to die pads (bench part, off-die;
* no rscale, cscale or wire load)
*
* Topology: the construction of the DQ channel (spice/channel.sp), for two coupled lines p and n:
*   controller package   4 sections of 10 ps, 45 ohm                                         40 ps
*   board trace         36 sections of 10 ps, 50 ohm                                        360 ps
*   via                  2 sections of  6 ps, 40 ohm (reflecting)                            12 ps
*   DRAM package         4 sections of 10 ps, 45 ohm                                         40 ps
* 46 sections, 452 ps, so the strobe arrives with the data it was sent with.
* One section (spsec2) is the RLGC cell of chsec3 for two lines: series L = z td, r0 and three
* parallel R-L skin branches (R(f) = rs sqrt(f / 1 GHz)), shunt C = td / z and three series R-C
* dielectric branches (G(f) = 2 pi f C tand), coefficients from tools/channel_fit.py; the pair is
* coupled as a neighbour is to the DQ victim (mutual inductance kl, capacitance kc C, ground
* capacitance lowered by kc C), with the same rs, tand, kl and kc per part as the DQ channel, so
* each line has the DQ line's loss (about 6 dB at 8 GHz with 50 ohm ports).
* Cost: 8 nodes per line and section, 736 nodes.

.subckt spsec2 p n po no vss z=50 td=10p rs=0.3 tand=0.02 kl=0 kc=0
.param twopi=6.283185307 lx={z*td} cx={td/z} cm={kc*td/z}
+ ra0={0.399*rs} ra1={0.689*rs} ra2={1.647*rs} ra3={4.673*rs}
+ la1={0.689*rs/(twopi*0.6e9)} la2={1.647*rs/(twopi*4e9)} la3={4.673*rs/(twopi*25e9)}
+ cd1={1.717*cx*tand} cd2={0.676*cx*tand} cd3={1.586*cx*tand}
+ rd1={1/(twopi*1e9*cd1)} rd2={1/(twopi*5e9*cd2)} rd3={1/(twopi*25e9*cd3)}
* line p
Lp p np1 {lx}
Rp0 np1 np2 {ra0}
Rp1 np2 np3 {ra1}
Lsp1 np2 np3 {la1}
Rp2 np3 np4 {ra2}
Lsp2 np3 np4 {la2}
Rp3 np4 po {ra3}
Lsp3 np4 po {la3}
Cp po vss {cx-cm}
Cdp1 po ndp1 {cd1}
Rdp1 ndp1 vss {rd1}
Cdp2 po ndp2 {cd2}
Rdp2 ndp2 vss {rd2}
Cdp3 po ndp3 {cd3}
Rdp3 ndp3 vss {rd3}
* line n
Ln n nn1 {lx}
Rn0 nn1 nn2 {ra0}
Rn1 nn2 nn3 {ra1}
Lsn1 nn2 nn3 {la1}
Rn2 nn3 nn4 {ra2}
Lsn2 nn3 nn4 {la2}
Rn3 nn4 no {ra3}
Lsn3 nn4 no {la3}
Cn no vss {cx-cm}
Cdn1 no ndn1 {cd1}
Rdn1 ndn1 vss {rd1}
Cdn2 no ndn2 {cd2}
Rdn2 ndn2 vss {rd2}
Cdn3 no ndn3 {cd3}
Rdn3 ndn3 vss {rd3}
* coupling
Kpn Lp Ln {kl}
Cmpn po no {cm}
.ends spsec2

.subckt sppkg p n po no vss
X1 p n p1p p1n vss spsec2 z=45 td=10p rs=0.35 tand=0.02 kl=0.05 kc=0.04
X2 p1p p1n p2p p2n vss spsec2 z=45 td=10p rs=0.35 tand=0.02 kl=0.05 kc=0.04
X3 p2p p2n p3p p3n vss spsec2 z=45 td=10p rs=0.35 tand=0.02 kl=0.05 kc=0.04
X4 p3p p3n po no vss spsec2 z=45 td=10p rs=0.35 tand=0.02 kl=0.05 kc=0.04
.ends sppkg

.subckt sptrace9 p n po no vss
X1 p n t1p t1n vss spsec2 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X2 t1p t1n t2p t2n vss spsec2 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X3 t2p t2n t3p t3n vss spsec2 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X4 t3p t3n t4p t4n vss spsec2 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X5 t4p t4n t5p t5n vss spsec2 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X6 t5p t5n t6p t6n vss spsec2 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X7 t6p t6n t7p t7n vss spsec2 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X8 t7p t7n t8p t8n vss spsec2 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
X9 t8p t8n po no vss spsec2 z=50 td=10p rs=0.303 tand=0.02 kl=0.032 kc=0.03
.ends sptrace9

.subckt spvia p n po no vss
X1 p n w1p w1n vss spsec2 z=40 td=6p rs=0.05 tand=0.02 kl=0.02 kc=0.02
X2 w1p w1n po no vss spsec2 z=40 td=6p rs=0.05 tand=0.02 kl=0.02 kc=0.02
.ends spvia

.subckt strobe_pair tx_p tx_n rx_p rx_n vss
Xcpkg tx_p tx_n c_p c_n vss sppkg
Xt1 c_p c_n q1p q1n vss sptrace9
Xt2 q1p q1n q2p q2n vss sptrace9
Xt3 q2p q2n q3p q3n vss sptrace9
Xt4 q3p q3n w_p w_n vss sptrace9
Xvia w_p w_n d_p d_n vss spvia
Xdpkg d_p d_n rx_p rx_n vss sppkg
.ends strobe_pair
