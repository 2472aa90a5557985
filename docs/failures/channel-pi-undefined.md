# channel: `pi` undefined in the section's parameters

What failed: the first netlist of the RLGC section wrote its branch inductors and resistors as
`{... / (2*pi*f)}`. ngspice 45 stopped with "Undefined parameter [pi]" and a run of
"Formula() error" lines, then a fatal error: `pi` is not a constant of its parameter expressions.

Fix: the section defines its own `twopi=6.283185307` on its `.param` line and uses it.
