# The transmit mux's clock-to-q measured on an unloaded clock buffer

Symptom: the model's waveform at the receiving pad at ss was 2.1 ps earlier than the lane's
(the lane at f2b4f8b, ss, its pad waveform matched against the model's on the same symbols),
and the lane's sub-eyes 3 to 4 ps later than the model's.

Cause: the driver's clock-to-q run (model/driver.py, clock_to_q) drove one mux2_hr from a
clkbuf; in the slice that clkbuf drives both rails' two mux2_hr and retime2 (spice/dq_tx.sp,
spice/tx_rail.sp), six cells' clock inputs. The lighter buffer's faster edge gave 29.2 ps at ss;
with the slice's load the same run gives 33.1 ps, and the transmit half itself (dq_tx into
50 ohm, the lane's clocks and words, ss) has its mux output cross 34.4 ps after the bench
clock. The model's symbols left about 4 ps too early, and the training, which centres the
model's eye, set the strobe that much early.

Fix: the clock-to-q run carries the rest of the slice's clock load (clock_load_lines: three
more mux2_hr, each into a drv_inbuf, and two retime2, data held). It is a block bench that now
loads its block with its next stages, as benches must.

Then: with that load the model bench at tt stopped at "driver_ckq: ngspice failed (exit 1):
Error: Transient op failed, timestep too small" (`signoff sim signoff/icdqlink.toml model
--corner tt`): source stepping found no operating point with the two retime2 flip-flops on the
clock (ss and ff found one). The run now starts from rest (`uic`); the clocks start 100 ps in
and the figures are read 200 ps later. At ss the clock-to-q from rest and from the operating
point agree within 0.001 ps (33.145 and 33.144 ps); at tt from rest it is 25.91 ps.
