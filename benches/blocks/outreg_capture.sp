outreg capture, delay, setup and power at 250 MHz

vsup vsupply 0 {vdd}
vprobe vdd_probe 0 {vdd}

* 250 MHz clock through 50 ohm, rising at 1 ns and every 4 ns
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clk_src clk 50

* reset released at 1.5 ns, while CLK is high, and asserted again at 21 ns
vrst rst_n 0 pwl(0 0 1.5n 0 1.55n {vdd} 21n {vdd} 21.05n 0)

* latch outputs change 0.3 ns after CLK rising, even and odd bits in opposite phase
vc1 c1 0 pulse({vdd} 0 1.3n 50p 50p 3.95n 8n)
vc2 c2 0 pulse(0 {vdd} 1.3n 50p 50p 3.95n 8n)
vc3 c3 0 pulse({vdd} 0 1.3n 50p 50p 3.95n 8n)
vc4 c4 0 pulse(0 {vdd} 1.3n 50p 50p 3.95n 8n)
vc5 c5 0 pulse({vdd} 0 1.3n 50p 50p 3.95n 8n)
vc6 c6 0 pulse(0 {vdd} 1.3n 50p 50p 3.95n 8n)
vc7 c7 0 pulse({vdd} 0 1.3n 50p 50p 3.95n 8n)
vc8 c8 0 pulse(0 {vdd} 1.3n 50p 50p 3.95n 8n)
vc9 c9 0 pulse({vdd} 0 1.3n 50p 50p 3.95n 8n)
vc10 c10 0 pulse(0 {vdd} 1.3n 50p 50p 3.95n 8n)
vc11 c11 0 pulse({vdd} 0 1.3n 50p 50p 3.95n 8n)
vc12 c12 0 pulse(0 {vdd} 1.3n 50p 50p 3.95n 8n)
vc13 c13 0 pulse({vdd} 0 1.3n 50p 50p 3.95n 8n)
vc14 c14 0 pulse(0 {vdd} 1.3n 50p 50p 3.95n 8n)
vc15 c15 0 pulse({vdd} 0 1.3n 50p 50p 3.95n 8n)

xreg c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vsupply 0 outreg

* output wire and the next gate, 10 fF each
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f
cd8 d8 0 10f
cd9 d9 0 10f
cd10 d10 0 10f
cd11 d11 0 10f
cd12 d12 0 10f
cd13 d13 0 10f
cd14 d14 0 10f

* setup staircase: a second register on its own supply, whose input m toggles every cycle
* 10*(m-8) ps before the CLK falling edge, from 70 ps after it to 70 ps before it
vs1 s1 0 pulse(0 {vdd} 3070p 50p 50p 3.95n 8n)
vs2 s2 0 pulse(0 {vdd} 3060p 50p 50p 3.95n 8n)
vs3 s3 0 pulse(0 {vdd} 3050p 50p 50p 3.95n 8n)
vs4 s4 0 pulse(0 {vdd} 3040p 50p 50p 3.95n 8n)
vs5 s5 0 pulse(0 {vdd} 3030p 50p 50p 3.95n 8n)
vs6 s6 0 pulse(0 {vdd} 3020p 50p 50p 3.95n 8n)
vs7 s7 0 pulse(0 {vdd} 3010p 50p 50p 3.95n 8n)
vs8 s8 0 pulse(0 {vdd} 3000p 50p 50p 3.95n 8n)
vs9 s9 0 pulse(0 {vdd} 2990p 50p 50p 3.95n 8n)
vs10 s10 0 pulse(0 {vdd} 2980p 50p 50p 3.95n 8n)
vs11 s11 0 pulse(0 {vdd} 2970p 50p 50p 3.95n 8n)
vs12 s12 0 pulse(0 {vdd} 2960p 50p 50p 3.95n 8n)
vs13 s13 0 pulse(0 {vdd} 2950p 50p 50p 3.95n 8n)
vs14 s14 0 pulse(0 {vdd} 2940p 50p 50p 3.95n 8n)
vs15 s15 0 pulse(0 {vdd} 2930p 50p 50p 3.95n 8n)

xprobe s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 clk rst_n p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 vdd_probe 0 outreg
cp0 p0 0 10f
cp1 p1 0 10f
cp2 p2 0 10f
cp3 p3 0 10f
cp4 p4 0 10f
cp5 p5 0 10f
cp6 p6 0 10f
cp7 p7 0 10f
cp8 p8 0 10f
cp9 p9 0 10f
cp10 p10 0 10f
cp11 p11 0 10f
cp12 p12 0 10f
cp13 p13 0 10f
cp14 p14 0 10f

.option klu
.control
save clk rst_n vsupply vsup#branch d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14
echo outreg_capture: five captures, then reset at 21 ns
tran 5p 22n

* thresholds from the supply
meas tran supply find v(vsupply) at=1n
let half = 0.5 * supply
let missed_events = 0

* every output low in reset, at start and after the reset at 21 ns clears the odd bits
let reset_errors = 0
foreach at_time 0.9n 21.8n
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let level = -1
    meas tran level find v(d$bit) at=$at_time
    if level < 0
      let missed_events = missed_events + 1
    end
    if level > half
      echo d$bit high in reset at $at_time
      let reset_errors = reset_errors + 1
    end
  end
end

* five captures at 3, 7, 11, 15 and 19 ns, each read 1.5 ns later
* C(k) is high in even cycles when k is even, so D(k-1) is high when cycle plus bit is odd
let capture_errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let cycle = 0
  while cycle < 5
    let at_time = 4.5e-9 + 4e-9 * cycle
    let level = -1
    meas tran level find v(d$bit) at=$&at_time
    if level < 0
      let missed_events = missed_events + 1
    end
    let expected = (cycle + $bit) - 2 * floor((cycle + $bit) / 2)
    if abs(level - expected * supply) > 0.1 * supply
      echo wrong capture on d$bit in cycle $&cycle
      let capture_errors = capture_errors + 1
    end
    let cycle = cycle + 1
  end
end

* clock to output at the 7 ns capture, where every bit toggles
let t_clk_fall = -1
meas tran t_clk_fall when v(clk)=$&half fall=1 td=6.5n
if t_clk_fall < 0
  let missed_events = missed_events + 1
end
let clk_to_d_max = 0
let clk_to_d_min = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let t_out = -1
  meas tran t_out when v(d$bit)=$&half cross=1 td=6.5n
  if t_out < 0
    let missed_events = missed_events + 1
  end
  let delay = t_out - t_clk_fall
  if delay > clk_to_d_max
    let clk_to_d_max = delay
  end
  if delay < clk_to_d_min
    let clk_to_d_min = delay
  end
end

* setup: the smallest lead above which every staircase bit captures in all five cycles
let setup_required = -2
let passing = 1
foreach bit 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let cycle = 0
  let bit_ok = 1
  while cycle < 5
    let at_time = 4.5e-9 + 4e-9 * cycle
    let level = -1
    meas tran level find v(p$bit) at=$&at_time
    if level < 0
      let missed_events = missed_events + 1
    end
    let expected = 1 - (cycle - 2 * floor(cycle / 2))
    if abs(level - expected * supply) > 0.1 * supply
      let bit_ok = 0
    end
    let cycle = cycle + 1
  end
  if bit_ok * passing > 0
    let setup_required = 10e-12 * ($bit - 7)
  else
    let passing = 0
  end
end
if passing > 0
  echo every staircase bit captured, so the lowest lead tried is reported
end
if setup_required < -1
  echo no staircase bit captured
  let missed_events = missed_events + 1
end

* window from a C change at CLK rising plus 0.3 ns to the capturing edge
let t_clk_rise = -1
meas tran t_clk_rise when v(clk)=$&half rise=1 td=4.5n
if t_clk_rise < 0
  let missed_events = missed_events + 1
end
let setup_window = t_clk_fall - (t_clk_rise + 0.3e-9)

* supply power over two cycles of alternating data
let supply_current = 0
meas tran supply_current avg i(vsup) from=5n to=13n
if supply_current > -1e-7
  let missed_events = missed_events + 1
end

let clk_to_d_ps = clk_to_d_max * 1e12
let clk_to_d_min_ps = clk_to_d_min * 1e12
let setup_required_ps = setup_required * 1e12
let setup_window_ps = setup_window * 1e12
let setup_margin_ps = (setup_window - setup_required) * 1e12
let power_mw = -supply_current * supply * 1e3
print missed_events reset_errors capture_errors
print clk_to_d_ps clk_to_d_min_ps
print setup_window_ps setup_required_ps setup_margin_ps
print power_mw
.endc

.end
