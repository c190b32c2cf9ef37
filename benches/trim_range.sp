trim_range: falling trip at all 32 trim codes
* ------------------------------------------------------------------------------
* trim_range.sp    falling trip at every trim code
* ------------------------------------------------------------------------------

XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

* trim pins, code set by the search through ETk
ET4      T4S  0  VDD 0  0
ET3      T3S  0  VDD 0  0
ET2      T2S  0  VDD 0  0
ET1      T1S  0  VDD 0  0
ET0      T0S  0  VDD 0  0
RT4      T4S  T4 10k
RT3      T3S  T3 10k
RT2      T2S  T2 10k
RT1      T1S  T1 10k
RT0      T0S  T0 10k

.control
set trip_codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
set trip_passes = 2
set trip_rising = 0
.endc

.include trip_search.inc

.control
if $trip_ok = 1
  let trips = vector(32) * 0
  let index = 0
  foreach trip $trip_fall
    let trips[index] = $trip * 1000
    let index = index + 1
  end
  if index = 32
    let steps = trips[1,31] - trips[0,30]
    let span_mv = trips[31] - trips[0]
    let step_mv = vecmax(steps)
    let step_min_mv = vecmin(steps)
    print trips
    print span_mv step_mv step_min_mv
  else
    echo "trim_range: only some codes have a trip, no figures"
  end
else
  echo "trim_range: search failed, no figures"
end
.endc

.end
