* channel bench, AC: S-parameters of the channel with 50 ohm at every port (the 200 fF of pad
* and ESD excluded, as the specification's channel rows say). Three copies of the channel, each
* driven at one port by a 1 V source behind 50 ohm, every other port 50 ohm to ground:
*   copy v: the victim driven at tx    -> S21 = 2 v(v_rx), S11 = 2 v(v_tx) - 1
*   copy 1: neighbour a1 driven at a1_tx -> its far-end coupling 2 v(n1_rx) at the victim's rx
*   copy 2: neighbour a2 driven at a2_tx -> its far-end coupling 2 v(n2_rx)
* The grid df, 2 df, ..., N df (df = 10 MHz to 100 GHz) serves the inverse FFT and holds 8 GHz.
* @HEADER@, @NETLIST@, @SPICE@ and @OUT@ are filled in by benches/channel.py.
.include @HEADER@
.include @NETLIST@
.include @SPICE@/channel.sp

Vsv sv 0 dc 0 ac 1
Rsv sv v_tx 50
Rv1 v_rx 0 50
Rv2 v_a1tx 0 50
Rv3 v_a1rx 0 50
Rv4 v_a2tx 0 50
Rv5 v_a2rx 0 50
Xv v_tx v_rx v_a1tx v_a1rx v_a2tx v_a2rx 0 channel

Vs1 s1 0 dc 0 ac 1
Rs1 s1 n1_a1tx 50
R11 n1_tx 0 50
R12 n1_rx 0 50
R13 n1_a1rx 0 50
R14 n1_a2tx 0 50
R15 n1_a2rx 0 50
X1 n1_tx n1_rx n1_a1tx n1_a1rx n1_a2tx n1_a2rx 0 channel

Vs2 s2 0 dc 0 ac 1
Rs2 s2 n2_a2tx 50
R21 n2_tx 0 50
R22 n2_rx 0 50
R23 n2_a1tx 0 50
R24 n2_a1rx 0 50
R25 n2_a2rx 0 50
X2 n2_tx n2_rx n2_a1tx n2_a1rx n2_a2tx n2_a2rx 0 channel

.control
set wr_singlescale
set wr_vecnames
ac lin 10000 10e6 100e9
let s21_re = real(2*v(v_rx))
let s21_im = imag(2*v(v_rx))
let s11_re = real(2*v(v_tx)-1)
let s11_im = imag(2*v(v_tx)-1)
let fa1_re = real(2*v(n1_rx))
let fa1_im = imag(2*v(n1_rx))
let fa2_re = real(2*v(n2_rx))
let fa2_im = imag(2*v(n2_rx))
wrdata @OUT@/channel_ac.txt s21_re s21_im s11_re s11_im fa1_re fa1_im fa2_re fa2_im
.endc
.end
