# Model: a planted 10M resistor was 10 milliohm

Seen: the first version of the circuit fault wrote the strobe receiver's bias resistors as
`10M*rscale`; the receiver's input-coupling corner moved from about 2.3 GHz to 2.7 GHz only, and
the strobe settled as fast as without the fault.

Cause: SPICE reads M as milli; mega is MEG.

Fix: the fault wrote 10Meg; its corner was then near 15 MHz and the strobe did not restart within
the model's run, which stopped the bench (docs/failures/model-fault-stops-bench.md: that fault
was replaced by one on the reference DAC's decoupling capacitor, written 50p for
50f; the receiver's fault came back later, and the DAC's has since been taken out, docs/model.md).
