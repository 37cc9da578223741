# Sizing tables

## ft read high from cgg

The first nfet_01v8 table at L = 0.15 um gave an ft about 1.6 times too high. The BSIM4 operating-point value `cgg` holds only the intrinsic gate capacitance, and a small-signal check of the gate current at tt showed that the overlap terms make up about 40% of the total at this length. `mos.sp` now adds `cgso`, `cgdo` and `cgbo` to `cgg` before computing ft.
