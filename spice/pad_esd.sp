* pad_esd: the 200 fF of pad and ESD at one die pad (bench part, off-die)
*
* Topology: one capacitor from the pad to vss. The specification fixes it at 200 fF at every
* corner (off-die parts carry no cscale); everything else on the pad is the IP's own and must
* stay within the specification's 65 fF.
.subckt pad_esd pad vss
Cesd pad vss 200f
.ends pad_esd
