* integrating capacitors and coupling resistor
.subckt loop_filter iin x1 vg2 x2 vss

* C1 = 6 x 8.33 pF, bottom plates on the OTA output
XC1a iin x1 cap_cmim w=74.5u l=74.5u
XC1b iin x1 cap_cmim w=74.5u l=74.5u
XC1c iin x1 cap_cmim w=74.5u l=74.5u
XC1d iin x1 cap_cmim w=74.5u l=74.5u
XC1e iin x1 cap_cmim w=74.5u l=74.5u
XC1f iin x1 cap_cmim w=74.5u l=74.5u

* R12 = 156 kohm, 8 x 19.5 kohm
XR12a x1 r12a vss rsil w=0.5u l=1447u
XR12b r12a r12b vss rsil w=0.5u l=1447u
XR12c r12b r12c vss rsil w=0.5u l=1447u
XR12d r12c r12d vss rsil w=0.5u l=1447u
XR12e r12d r12e vss rsil w=0.5u l=1447u
XR12f r12e r12f vss rsil w=0.5u l=1447u
XR12g r12f r12g vss rsil w=0.5u l=1447u
XR12h r12g vg2 vss rsil w=0.5u l=1447u

* C2 = 5 x 8.0 pF
XC2a vg2 x2 cap_cmim w=73u l=73u
XC2b vg2 x2 cap_cmim w=73u l=73u
XC2c vg2 x2 cap_cmim w=73u l=73u
XC2d vg2 x2 cap_cmim w=73u l=73u
XC2e vg2 x2 cap_cmim w=73u l=73u

* estimated wire loads
Cw_iin iin vss 150f
Cw_x1 x1 vss 200f
Cw_vg2 vg2 vss 150f
Cw_x2 x2 vss 80f

.ends loop_filter
