bracket: free macro against the held trips at code 16
* ------------------------------------------------------------------------------
* bracket.sp        free macro against the held trips
* ------------------------------------------------------------------------------

.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

.control
set trip_codes = ( 16 )
set trip_edges = ( -1 1 )
.endc

.include trip.inc

* trip.inc quits before this point unless the free macro held its state 2 mV
* before each held trip and flipped 2 mV past it
.control
let fall_mv = $trip_fall * 1000
let rise_mv = $trip_rise * 1000
let bracket_ok = 1
print fall_mv rise_mv bracket_ok
.endc

.end
