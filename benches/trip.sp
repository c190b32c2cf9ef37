trip: falling and rising trip at code 16, supply swept
* ------------------------------------------------------------------------------
* trip.sp    falling and rising trip at code 16
* ------------------------------------------------------------------------------

XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

* trim pins, code set by the search through ETk
ET4      T4S  0  VDD 0  1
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
set trip_codes = ( 16 )
set trip_passes = 1
set trip_rising = 1
.endc

.include trip_search.inc

.control
if $trip_ok = 1
  let fall_mv = $trip_fall * 1000
  let rise_mv = $trip_rise * 1000
  let hyst_mv = rise_mv - fall_mv
  print fall_mv rise_mv hyst_mv
else
  echo "trip: search failed, no figures"
end
.endc

.end
