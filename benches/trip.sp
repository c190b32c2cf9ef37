trip: falling and rising trip at code 16
* ------------------------------------------------------------------------------
* trip.sp           falling and rising trip at code 16
* ------------------------------------------------------------------------------

.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

.control
set trip_codes = ( 16 )
set trip_edges = ( -1 1 )
* the bracket bench checks the held trips against the free macro
set trip_bracket = 0
.endc

.include trip.inc

.control
let fall_mv = $trip_fall * 1000
let rise_mv = $trip_rise * 1000
let hyst_mv = rise_mv - fall_mv
let gain_fall_vv = $trip_fall_gain
let gain_rise_vv = $trip_rise_gain
let gain_vv = min(gain_fall_vv, gain_rise_vv)
print fall_mv rise_mv hyst_mv gain_fall_vv gain_rise_vv gain_vv
.endc

.end
