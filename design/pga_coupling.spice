*-------------------------------------------------------------------------------
* pga_coupling.spice    interstage dc block
*-------------------------------------------------------------------------------

.subckt pga_coupling inp inn outp outn vss

* 5 pF against the next stage's 70 kohm gate bias: 0.45 MHz at tt.
* The bottom plate (minus pin) faces the driving drain, which can take its
* 30 fF; on the gate side it would eat into the next input.
xcp    outp inp  cap_cmim w=57.7u l=57.7u               $ 5.0 pF
xcn    outn inn  cap_cmim w=57.7u l=57.7u

.ends pga_coupling
