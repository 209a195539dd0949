* ------------------------------------------------------------------------
* switching_quad.spice  Gilbert switching quad
* ------------------------------------------------------------------------
* The kit's MOS subcircuits compute junction areas from w and ng, so none
* are given here.

.subckt switching_quad lop lon inp inn outp outn vss

Xsw1    outp lop  inp  vss  sg13_hv_nmos w=144u l=0.45u ng=16 $ Vov near 0.15 V at the full 0.6 mA, even fingers for a common centroid
Xsw2    outn lon  inp  vss  sg13_hv_nmos w=144u l=0.45u ng=16 $ matches Xsw1
Xsw3    outn lop  inn  vss  sg13_hv_nmos w=144u l=0.45u ng=16 $ matches Xsw1
Xsw4    outp lon  inn  vss  sg13_hv_nmos w=144u l=0.45u ng=16 $ matches Xsw1

.ends switching_quad
