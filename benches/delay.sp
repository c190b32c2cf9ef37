delay: supply step from 1.2 V to 0.95 V, time to NRST falling
* ------------------------------------------------------------------------------
* delay.sp          detection delay
* ------------------------------------------------------------------------------
* The macro starts from its released operating point at 1.2 V; NRST is read
* before the step, so a point that landed in reset gives no figure.

.include macro.inc
XDUT  VDD  0    T4 T3 T2 T1 T0 NRST artbrownout
CL    NRST 0    1p

* step with a 100 ns edge at 2 us
VSUP  VS   0    pwl(0 {1.2 + 0} 2u {1.2 + 0} 2.1u {0.95 + 0})
RSUP  VS   VDD  10
RT4   T4   VDD  10k
RT3   T3   0    10k
RT2   T2   0    10k
RT1   T1   0    10k
RT0   T0   0    10k

.nodeset v(NRST)=1.2

.control
save v(nrst) v(vdd) v(xdut.n) v(xdut.rst) v(xdut.xbuf.a)
tran 10n 20u
meas tran before find v(nrst) at=1.9u
if before < 1.08
  echo "delay: NRST was not released before the step"
  quit 1
end
meas tran fell when v(nrst)=0.475 fall=1
let det_us = (fell - 2u) * 1e6
meas tran n3 find v(xdut.n) at=3u
meas tran n5 find v(xdut.n) at=5u
meas tran n10 find v(xdut.n) at=10u
meas tran a10 find v(xdut.xbuf.a) at=10u
print det_us
.endc
.end
