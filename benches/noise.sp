noise: trip noise referred to VDD, estimate from .noise
* ------------------------------------------------------------------------------
* noise.sp          trip noise at the falling trip, 1 Hz to 100 kHz
* ------------------------------------------------------------------------------
* The free macro regenerates at its trip, where a small-signal gain has no
* meaning, and a DC sweep of it folds several mV early. The noise is taken on
* the held macro of trip.inc instead, with VDD at the held falling trip, and N
* is referred to the supply source. ngspice's devices are silent in
* transient, so this is the small-signal estimate.

.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

.control
set trip_codes = ( 16 )
set trip_edges = ( -1 )
set trip_bracket = 0
.endc

.include trip.inc

.control
* hold again, on the falling trip
alter VON dc = 1
alter @VON[pwl] = [ 0 1 1 1 ]
alter VSUP dc = $trip_fall
alter @VSUP[acmag] = 1

* KLU, the configuration's solver, has no noise analysis
option sparse
op
let n_mid = v(xdut.n)
let fall_mv = $trip_fall * 1000
print fall_mv n_mid
noise v(xdut.n) VSUP dec 20 1 100k

* A fresh operating point can land off N's slope, where the gain is gone
* and the noise referred to VDD means nothing.
setplot noise1
let gain_vv = onoise_spectrum[0] / inoise_spectrum[0]
print gain_vv
if gain_vv lt 10
  echo "noise: gain from VDD to N below 10 V/V on the held falling trip"
  quit 1
end
setplot noise2
let trip_uv = inoise_total * 1e6
print trip_uv
.endc

.end
