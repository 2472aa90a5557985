# icdqlink design conventions

How the sources are written, so that every block fits the next. The specification's section
"Conditions" is the rule; this page says how the project keeps it.

## Files
- A leaf is an xschem schematic `cells/NAME.sch` with its symbol `cells/NAME.sym`
  (`python3 tools/mksym.py NAME port:dir ...` writes the symbol, port order = .subckt order).
  `make netlist` writes `build/netlist/NAME.spice` (xschem comments out the top .subckt line;
  signoff restores it). Leaves connect their devices by net labels (`lab_pin.sym`) placed on
  the pins; ports are `ipin.sym`, `opin.sym`, `iopin.sym`.
- FinFETs use the project's symbols `finfet/nfet.sym` and `finfet/pfet.sym`
  (pins d g s b; `@spiceprefix@name @pinlist @model nfin=@nfin l=@l` with `spiceprefix=N` in
  the template, so that every element of a vectored instance such as `M1[7:0]`, which draws
  parallel devices each with its own mismatch draw, is written `NM1[7]` .. `NM1[0]`; models
  nmos_lvt, nmos_rvt, nmos_slvt, pmos_*; l = 21n). Resistors `res.sym` with `value="\{300*rscale\}"`, capacitors
  `capa.sym` with `value="\{C*cscale\}"`.
- The levels above the leaves are hand-written SPICE subcircuits in `spice/NAME.sp`; each
  starts with a comment block giving its topology and the reasons for its sizes.
- Benches are plain ngspice decks in `benches/`, driven by Python scripts in `benches/`;
  measurement code the project writes is the `icdqlink` Python package, tested in `tests/`.

## Nets
- Supplies: `vdd` (core, 0.7 V), `vddq` (driver, 0.5 V), `vss`. No wire load on supplies.
- Buses are written bit by bit in SPICE, most significant bit first, as xschem would expand
  `name[k:0]`: `zq_a4 zq_a3 zq_a2 zq_a1 zq_a0`. Differential pairs end `_p`/`_n`, active-low `_b`.
- Wire load: every net inside the IP carries one `{cwire*cscale}` to vss. A net inside a leaf
  is loaded in that leaf (not its ports); a net that joins blocks is loaded in the SPICE level
  that joins them (a net that a level only passes through to its ports is loaded above it).
- No net is called `eq`.

## Circuits
- No behavioural source (B), XSPICE element (A), ideal switch, delay or controlled source
  inside or between the IP's blocks. Benches drive the IP through a real source impedance
  with real edges, and every clock enters through the IP's own buffers.
- On-die resistors `{R*rscale}`, on-die capacitors `{C*cscale}`; off-die parts (the 300 ohm
  ZQ reference, channel, packages, 200 fF pad and ESD) carry no scale.
- Simulation: `set num_threads=1`, a time step of 1 ps or less on ASAP7, and every log is
  checked for errors (an aborted run may exit 0).
