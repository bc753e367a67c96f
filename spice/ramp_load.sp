.subckt ramp_load VDD VSS VREF iout vramp

* 110k to the reference, 424 squares plus the two heads; 100k left the
* input reach above the reference at 90 mV (3 sigma) at ff, 70 C, 1.08 V with
* passives wcs, where U_T is largest and the sinh argument smallest
xrl iout VREF VSS rppd w=1u l=428u b=0

* filter cap, one kit mim
xcf vramp VSS cap_cmim w=57.7u l=57.7u

cw_iout iout VSS 3f
cw_vramp vramp VSS 3f
.ends ramp_load
