* channel bench, transient: the victim's response to a one-UI pulse. The source is 1 V open
* circuit behind 50 ohm (0.5 V incident), 62.5 ps wide at 50%, 12 ps edges (flat top 50.5 ps),
* starting at 100 ps; every other port is 50 ohm to ground. The step is the lane's, 1 ps.
* @HEADER@, @NETLIST@, @SPICE@ and @OUT@ are filled in by benches/channel.py.
.include @HEADER@
.include @NETLIST@
.include @SPICE@/channel.sp

Vsv sv 0 pulse(0 1 100p 12p 12p 50.5p 100n)
Rsv sv v_tx 50
Rv1 v_rx 0 50
Rv2 v_a1tx 0 50
Rv3 v_a1rx 0 50
Rv4 v_a2tx 0 50
Rv5 v_a2rx 0 50
Xv v_tx v_rx v_a1tx v_a1rx v_a2tx v_a2rx 0 channel

.control
set wr_singlescale
set wr_vecnames
tran 1p 4n 0 1p
wrdata @OUT@/channel_tran.txt v(v_rx) v(sv) v(v_a1rx) v(v_a2rx)
.endc
.end
