Comparator slice on a slow ramp
.param code4=1 code3=0 code2=0 code1=0 code0=0 half=0
.include "../../cells/slice.sp"
vsupply vsupply 0 {vdd}

* taps k-1, k, k+1 through the ladder's mid-scale Thevenin resistance
vtdn tdn0 0 0.5625
vtk tk0 0 0.6
vtup tup0 0 0.6375
rtdn tdn0 tdn 300
rtk tk0 tk 300
rtup tup0 tup 300

* held input through 100 ohm, a 0.6 pF stand-in for the other 14 input capacitors
vin in0 0 pwl(0 0.55 4.5n 0.55 204.5n 0.65)
rin in0 vs 100
cvs vs 0 0.6p

* phases: CLK rises at 4n*k; real edges through 20 ohm into the slice's gates
vph1e ph1e0 0 pulse({vdd} 0 2.03n 40p 40p 2.19n 4n)
vph1eb ph1eb0 0 pulse(0 {vdd} 2.03n 40p 40p 2.19n 4n)
vph1 ph10 0 pulse({vdd} 0 2.08n 40p 40p 2.14n 4n)
vph1b ph1b0 0 pulse(0 {vdd} 2.08n 40p 40p 2.14n 4n)
vph2 ph20 0 pulse(0 {vdd} 2.13n 40p 40p 2.0n 4n)
vph2b ph2b0 0 pulse({vdd} 0 2.13n 40p 40p 2.0n 4n)
vlat lat0 0 pulse(0 {vdd} 0 40p 40p 2.0n 4n)
r1 ph1e0 ph1e 20
r2 ph1eb0 ph1eb 20
r3 ph10 ph1 20
r4 ph1b0 ph1b 20
r5 ph20 ph2 20
r6 ph2b0 ph2b 20
r7 lat0 lat 20

vb4 b4 0 {code4*vdd}
vb3 b3 0 {code3*vdd}
vb2 b2 0 {code2*vdd}
vb1 b1 0 {code1*vdd}
vb0 b0 0 {code0*vdd}
vb5 b5 0 {half*vdd}
vcal cal 0 0
vsel sel 0 0

xs vs tk tdn tup b0 b1 b2 b3 b4 b5 cal sel ph1 ph1b ph1e ph1eb ph2 ph2b lat c vsupply 0 slice
* output register's D pin
cc c 0 3f

.save v(c) v(xs.fg) v(xs.out1) v(xs.out2) v(vs)

.control
tran 400p 208n
meas tran tfirst when v(c)=0.6 rise=1
wrdata $ROOT/build/scratch/comp.txt v(c) v(xs.fg) v(xs.out1) v(xs.out2) v(vs)
rusage all
.endc
.end
