* txser: bench of the transmit serializer, both rails of one slice (H and L), with its clock buffers.
* A template: benches/txser.py fills the fields in braces (header, netlist, sources, stop time,
* time step and the nets written out)
* and runs it. What it holds:
*   - six bench clocks ck2 ck2_b ck4 ck4_b ck8 ck8_b: full-swing PULSE sources with 10 ps edges,
*     each through 50 ohm into its own clkbuf; all three rise together every 500 ps (the
*     contract of tx_rail); each buffered clock net carries one wire load;
*   - sixteen word bits (eight a rail) from PWL sources with 10 ps edges through 200 ohm,
*     changing at the rising edges of ck2, carrying PRBS7 (a different start for each rail);
*   - two tx_rail (h and l), each output q and q1 loaded with a wire and with the driver's input
*     inverter (nmos_lvt nfin 4, pmos_lvt nfin 4), whose own output carries a wire load;
*   - the IP's supply vip (clkbufs and both rails) apart from the load inverters' supply vld, so
*     that the serializer's power is read from vip alone.
{header}
{netlist}
.include {spice}/ser8to2.sp
.include {spice}/tx_rail.sp

vip vdd 0 {{vdd}}
vld vdd_ld 0 {{vdd}}

* clocks: rising crossings at t0 + k*period, 10 ps edges (0 to 100 %)
{clocks}
* buffered clocks, one clkbuf per phase, shared by both rails
xb2 ck2_s ck2 vdd 0 clkbuf
xb2b ck2b_s ck2_b vdd 0 clkbuf
xb4 ck4_s ck4 vdd 0 clkbuf
xb4b ck4b_s ck4_b vdd 0 clkbuf
xb8 ck8_s ck8 vdd 0 clkbuf
xb8b ck8b_s ck8_b vdd 0 clkbuf
cw1 ck2 0 {{cwire*cscale}}
cw2 ck2_b 0 {{cwire*cscale}}
cw3 ck4 0 {{cwire*cscale}}
cw4 ck4_b 0 {{cwire*cscale}}
cw5 ck8 0 {{cwire*cscale}}
cw6 ck8_b 0 {{cwire*cscale}}

* word bits
{words}
xh dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 ck2 ck2_b ck4 ck4_b ck8 ck8_b qh qh1 vdd 0 tx_rail
xl dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 ck2 ck2_b ck4 ck4_b ck8 ck8_b ql ql1 vdd 0 tx_rail
{word_wires}

* loads: the driver's input inverter on each output, and the wires
{loads}

* dynamic nodes (latch and TSPC storage) have no DC path and the operating point does not solve:
* the run starts from rest (uic: every node at 0 V, supplies on at t = 0) and the first words,
* not compared, let every stage settle
.tran {step} {tstop} 0 {step} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata txser.dat {probes} i(vip)
.endc
.end
