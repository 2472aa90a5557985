# Model: a planted 10M resistor was 10 milliohm

Seen: the first version of the circuit fault wrote the strobe receiver's bias resistors as
`10M*rscale`; the receiver's input-coupling corner moved from about 2.3 GHz to 2.7 GHz only, and
the strobe settled as fast as without the fault.

Cause: SPICE reads M as milli; mega is MEG.

Fix: the fault writes 10Meg (tests/faults/circuit_model_strobe_rx_bias.patch); its corner is
then near 15 MHz and the strobe does not restart within the model's run.
