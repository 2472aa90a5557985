# Slicer bench: the operating point of 132 DACs with their slicers in reset did not converge in minutes

**Seen:** `signoff sim signoff/icdqlink.toml slicer --corner tt` (first run with 32 seeds and the
nominal copies): the operating point that gives each DAC's settled level, with each DAC loaded
by its slicer held in reset, logged "Starting dynamic gmin stepping" and "singular matrix" at
internal nodes of the input fingers and was still running after 2.5 minutes (the same deck
with 8 seeds had taken 19 s).

**Cause:** 132 slicers held in reset leave their tails and input-finger internal nodes with only
off-state paths to the supplies, so the matrix is near singular and gmin stepping crawls.

**Fix:** the operating points hold the DACs alone. A slicer loads its DAC with a gate only: the
nominal DAC's 64 levels with and without a slicer on each output differ by less than 0.1 uV at
tt (the two operating points compared, ngspice's print resolution). The operating point of the
32 seeds' DACs then takes about 20 s.
