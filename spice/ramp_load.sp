.subckt ramp_load VDD VSS VREF iout vramp

* 67k to the reference, 256 squares plus the two heads, sets the law's
* amplitude near 15 mV with 100 nA pairs at tt
xrl iout VREF VSS rppd w=1u l=260u b=0

* filter cap, two kit mims
* 10 pF halves the load's noise power, at the cost of a 0.7 us lag on the
* ramp
xcf1 vramp VSS cap_cmim w=57.7u l=57.7u
xcf2 vramp VSS cap_cmim w=57.7u l=57.7u

cw_iout iout VSS 3f
cw_vramp vramp VSS 3f
.ends ramp_load
