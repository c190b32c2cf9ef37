noise: trip noise referred to VDD, estimate from .noise
* ------------------------------------------------------------------------------
* noise.sp          trip noise, 1 Hz to 100 kHz
* ------------------------------------------------------------------------------
* The supply is stepped down in the released state until N sits in the middle
* of its swing, where the decision node is linear, and the noise at N is
* referred to the supply source. ngspice's devices are silent in transient,
* so this is the small-signal estimate.

.include macro.inc
XDUT  VDD  0    T4 T3 T2 T1 T0 NRST artbrownout
CL    NRST 0    1p

* supply and trim code 16
VSUP  VDD  0    dc {vdd} ac 1
RT4   T4   VDD  10k
RT3   T3   0    10k
RT2   T2   0    10k
RT1   T1   0    10k
RT0   T0   0    10k

.nodeset v(NRST)={vdd}
.option rshunt=1e12

.control
* falling supply in 0.5 mV steps, each point from the last, to N at 0.25 V
dc VSUP 1.1 0.95 -0.0005
let vn = v(xdut.n)
meas dc vmid when vn=0.25 fall=1
alter VSUP dc = $&vmid

* KLU, the configuration's solver, has no noise analysis
option sparse
op
let n_mid = v(xdut.n)
print n_mid
noise v(xdut.n) VSUP dec 20 1 100k
setplot noise2
let trip_uv = inoise_total * 1e6
print trip_uv
.endc
.end
