Switch on-resistance across the input range
vsupply vsupply 0 {vdd}

* sampler input switch (48u), input-capacitor plate switch (4u), access switch (2u), with the
* sizes of cells/sampler.sp and cells/fgstage.sp
vin in 0 0.6
xsn in vsupply s1 0 sg13_lv_nmos w=48u l=0.13u ng=16
xsp in 0 s1 vsupply sg13_lv_pmos w=48u l=0.13u ng=16
vs1 s1 in 10m
xpn in vsupply s2 0 sg13_lv_nmos w=4u l=0.13u ng=2
xpp in 0 s2 vsupply sg13_lv_pmos w=4u l=0.13u ng=2
vs2 s2 in 10m
xan in vsupply s3 0 sg13_lv_nmos w=2u l=0.13u
xap in 0 s3 vsupply sg13_lv_pmos w=2u l=0.13u
vs3 s3 in 10m

.control
dc vin 0.3 0.9 0.05
let sampler = -0.01 / i(vs1)
let plate = -0.01 / i(vs2)
let access = -0.01 / i(vs3)
print v(in) sampler plate access
meas dc sampler_mid_ohm find sampler at=0.6
meas dc plate_mid_ohm find plate at=0.6
meas dc access_mid_ohm find access at=0.6
meas dc sampler_worst_ohm max sampler
meas dc plate_worst_ohm max plate
meas dc access_worst_ohm max access
.endc
.end
