# The reference drifted under the double-tail slicer's kickback while a bench measured it

Seen: with the double-tail slicer (cells/strongarm.sch) and the reference DAC's 50 fF, the model
bench at ff stopped in its offset run: `model: slicer 0: its offset lies beyond the
successive-approximation input's range or its bracket is 1.48 mV wide` (`signoff sim
signoff/icdqlink.toml model --corner ff`, 2026-12-21). Slicer 0's four offset copies, at -2 to
+2 mV about its DAC level, all decided 0 at the second evaluation; on its own
successive-approximation input it then decided 0 at 57.46 mV at the first step and 1 at 55.97 mV
at the last, so its levels decided 0 and 1 overlapped by 1.48 mV.

Cause: the pre-amplifier's input pair swings its channel from about 0.1 V to vdd and back every
cycle (the integrating nodes and the tail rise to vdd once the latch has decided), and its gate
charge kicks inn by about 0.6 fC each half cycle. On the DAC's 20 kohm and 50 fF that is a
square wave of 12.5 mV peak to peak (evaluation high, reset low; the StrongARM's was 7.5 mV) at
ff, whose average the DAC's resistance holds at its settled level. A run that starts from rest
with the DAC output at its settled level starts the square wave from there: its average then
relaxes to the settled level with the DAC's time constant, 1 ns, so the reference at each
sampling instant falls by about half the square wave (6.5 mV at ff) over the first few
nanoseconds, through the very cycles in which the model and the slicer bench decide. Design runs
(a deck outside the project: four slicers on their DACs behind the receive equaliser, as in
dq_rx, from rest, at ff; the reference 8 ps after each even clock's fall, against its value 10 ns
in): 63.2 mV in the first
cycle, +2.7 mV off after 4 cycles, +1.3 after 8, for the double-tail slicer on 50 fF; +1.6 and
+0.7 for the StrongARM.

Fix: the DAC's decoupling capacitor from 50 fF to 200 fF (cells/refdac6.sch): the square wave 3.4
mV peak to peak at ff, the reference +1.2 mV off after 4 cycles and +1.0 after 8 (a slower and
smaller drift, which a bracket of a few cycles no longer sees), and the model bench runs at ff
(slicer offsets within its +-2 mV copies again). The DAC's time constant is now 4 ns: the model's
bound on its settling after idle exit (4.84 time constants) took idle_exit_word_clocks from 19,
22, 18 to 34, 42, 27 at tt, ss, ff (at most 64). 100 fF left a drift of +2.0 mV after 4 cycles;
a smaller ladder resistance with the larger capacitor (the same 1 ns) was not tried. The planted
fault on CD (tests/faults/circuit_model_refdac_decap.patch) is the same slip of the unit on the
new value, 200p for 200f.
