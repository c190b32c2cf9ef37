iq: supply current after release
* ------------------------------------------------------------------------------
* iq.sp             quiescent supply current
* ------------------------------------------------------------------------------
* Taken from a transient after release, because an operating point can land
* in a half-started core.

.include macro.inc
XDUT  VDD  0    T4 T3 T2 T1 T0 NRST artbrownout
CL    NRST 0    1p

* supply ramp and trim code 16
VSUP  VS   0    pwl(0 0 10u {vdd})
RSUP  VS   VDD  10
RT4   T4   VDD  10k
RT3   T3   0    10k
RT2   T2   0    10k
RT1   T1   0    10k
RT0   T0   0    10k

.control
save v(nrst) i(vsup)
tran 10n 100u uic
meas tran release when v(nrst)=0.6 rise=1
meas tran isup avg i(vsup) from=80u to=100u
let idd_ua = -isup * 1e6 + 0 * release
print idd_ua
.endc
.end
