hold: NRST held in reset on a supply ramp up to the rising trip
* ------------------------------------------------------------------------------
* hold.sp           NRST held low on a ramp up to the rising trip
* ------------------------------------------------------------------------------

.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

* ramp time in us, read by the sequence
VRAMP    RAMP 0  {ramp_us}
RRAMP    RAMP 0  1meg

.control
set trip_codes = ( 16 )
set trip_edges = ( 1 )
* the bracket bench checks the held trips against the free macro
set trip_bracket = 0
.endc

.include trip.inc

.control
set rise = $trip_rise
let ramp_time = @VRAMP[dc] * 1u
let ramp_stop = ramp_time + 50u
set ramp_time = "$&ramp_time"
set ramp_stop = "$&ramp_stop"
save v(nrst) v(vdd)

* ------------------------------------------------------------------------------
* Ramp from 0 to 1.2 V, then 50 us at 1.2 V
* ------------------------------------------------------------------------------
alter VSUP dc = 0
alter @VSUP[pwl] = [ 0 0 $ramp_time 1.2 $ramp_stop 1.2 ]
* 20 ns at most on the 1 us ramp: with 50 ns it stopped at ss_cold with
* "timestep too small" at node A of the core 2.7 us in
let ramp_tmax = 20n + 80n * (@VRAMP[dc] ge 10)
tran 10n $ramp_stop 0 $&ramp_tmax
let ramp_ratio = 100 * v(nrst) / max(v(vdd), 0.05)
let ramp_from = -1
let ramp_to = -1
let ramp_max = -1
let end_nrst = -1
let end_vdd = -1
meas tran ramp_from when v(vdd)=0.35 rise=1
meas tran ramp_to when v(vdd)=$rise rise=1
meas tran ramp_max max ramp_ratio from=$&ramp_from to=$&ramp_to
meas tran end_nrst find v(nrst) at=$ramp_stop
meas tran end_vdd find v(vdd) at=$ramp_stop
if ramp_from lt 0 or ramp_to lt 0 or ramp_max lt 0 or end_nrst lt 0 or end_vdd lt 0
  echo "hold: a measure on the ramp found no point"
  quit 1
end

* not released 50 us after the ramp
let ramp_pct = ramp_max
if end_nrst lt 0.9 * end_vdd
  let ramp_pct = 100
end
set ramp_pct = "$&ramp_pct"
destroy all

* ------------------------------------------------------------------------------
* Ramp in 1 us to 20 mV below the rising trip, held 100 us
* ------------------------------------------------------------------------------
* The core still settles when this ramp ends, so a settle timer that runs
* out early releases NRST here. It runs with the 1 us ramp only, as a sample
* keeps its seed over both ramps.
let early_pct = 0
if @VRAMP[dc] lt 10
  let early_v = $rise - 0.02
  alter @VSUP[pwl] = [ 0 0 1u $&early_v 101u $&early_v ]
  tran 10n 101u 0 50n
  let early_ratio = 100 * v(nrst) / max(v(vdd), 0.05)
  let early_from = -1
  let early_max = -1
  meas tran early_from when v(vdd)=0.35 rise=1
  meas tran early_max max early_ratio from=$&early_from to=101u
  if early_from lt 0 or early_max lt 0
    echo "hold: a measure on the early ramp found no point"
    quit 1
  end
  let early_pct = early_max
  print early_pct
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ramp_pct = $ramp_pct
let nrst_pct = max(ramp_pct, early_pct)
let rise_mv = $rise * 1000
print ramp_pct nrst_pct rise_mv
.endc

.end
