* currents for the measurement tests
vdd vdd 0 dc 1.2
iload vdd 0 pwl(0 0 1n 2m 2n 0 3n 2m 4n 0)
vclk vclk 0 dc 1.2
rclk vclk 0 2.4k
vrefh refh 0 dc 0.9
vrefl refl 0 dc 0.3
rladder refh refl 2.4k
.control
set num_threads=1
tran 0.25n 4n
set wr_vecnames
wrdata supply.txt i(vdd) i(vclk)
unset wr_vecnames
wrdata reference.txt i(vrefh)
.endc
.end
