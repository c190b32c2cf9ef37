trim_range: falling trip at all 32 trim codes
* ------------------------------------------------------------------------------
* trim_range.sp     falling trip at every trim code
* ------------------------------------------------------------------------------

.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

.control
set trip_codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
set trip_edges = ( -1 )
* The trip bench brackets code 16 with the free macro at every corner. Here
* the 32 held trips go without their brackets, which would cost 32
* transients a run.
set trip_bracket = 0
* after code 0, each code's fine sweep starts 8 mV above the last code's trip
set trip_follow = 0.008
.endc

.include trip.inc

.control
let trips = vector(32) * 0
let index = 0
foreach trip $trip_fall
  let trips[index] = $trip * 1000
  let index = index + 1
end
if index ne 32
  echo "trim_range: $&index trips for 32 codes"
  quit 1
end
let steps = trips[1,31] - trips[0,30]
let span_mv = trips[31] - trips[0]
let step_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
print trips
print span_mv step_mv step_min_mv
.endc

.end
