delay: supply step from 1.2 V to 0.95 V, time to NRST falling
* ------------------------------------------------------------------------------
* delay.sp          detection delay
* ------------------------------------------------------------------------------
* The macro is powered up and released before the step, because a plain
* operating point of the free macro at 1.2 V failed at every corner with
* the supply feed-forward capacitors. NRST is read before the step, so a
* macro still in reset gives no figure.

.include macro.inc
XDUT  VDD  0    T4 T3 T2 T1 T0 NRST artbrownout
CL    NRST 0    1p

* ramp in 10 us, 90 us to settle, step with a 100 ns edge at 100 us
VSUP  VS   0    pwl(0 0 10u {1.2 + 0} 100u {1.2 + 0} 100.1u {0.95 + 0})
RSUP  VS   VDD  10
RT4   T4   VDD  10k
RT3   T3   0    10k
RT2   T2   0    10k
RT1   T1   0    10k
RT0   T0   0    10k

.control
save v(nrst) v(vdd)
* 10 ns at most: with 20 ns the step stopped with "timestep too small" in
* the npn array as the macro tripped, at tt and ff_hot
tran 10n 120u 0 10n uic
let before = -1
let fell = -1
meas tran before find v(nrst) at=99.9u
meas tran fell when v(nrst)=0.475 fall=1 td=100u
if before lt 1.08
  echo "delay: NRST was not released before the step"
  quit 1
end
if fell lt 0
  echo "delay: NRST did not fall after the step"
  quit 1
end
let det_us = (fell - 100u) * 1e6
print det_us
.endc
.end
