* ------------------------------------------------------------------------------
* trip_search.inc    falling and rising trip search on settled points
* ------------------------------------------------------------------------------
* Use: the deck names the macro's supply net VDD and its output NRST, drives
* TRIMk through ETk (a VCVS on VDD, gain 0 or 1), and before this include
* sets the variables trip_codes (a list of codes) and trip_rising (1 to search
* the rising trip too) and trip_passes (1 for the 4 mV bracket alone, 2 to
* resolve it to 0.05 mV). Afterwards the variables trip_fall and trip_rise hold one
* trip in volts per code, and trip_ok is 1 only if every search closed.
* A deck can then run a transient along a path of its own: it sets the
* knots VTRKn and positions VTRPn and gives VTRU a time-to-position PWL.
*
* A fresh operating point near the trip can land in either state or fail to
* converge, so every trip is taken from a DC sweep of the supply along a
* piecewise path, each point starting from the last: from {vdd} to the top of
* the path, down through the falling trip into reset and up through the
* rising trip. The first sweep brackets each trip to 4 mV, the second steps
* through the bracket in 0.05 mV, and NRST is read at every point. Steps
* stay at 4 mV or less below 1.12 V, because a larger step inside the
* hysteresis window can land in the other state.

* ------------------------------------------------------------------------------
* Supply path
* ------------------------------------------------------------------------------
VTRU     trip_u   0  dc 0 pwl(0 0 1 0)
VTRK0    trip_k0  0  {vdd}
VTRK1    trip_k1  0  {vdd}
VTRK2    trip_k2  0  {vdd}
VTRK3    trip_k3  0  {vdd}
VTRK4    trip_k4  0  {vdd}
VTRK5    trip_k5  0  {vdd}
VTRK6    trip_k6  0  {vdd}
VTRP0    trip_p0  0  0
VTRP1    trip_p1  0  1
VTRP2    trip_p2  0  2
VTRP3    trip_p3  0  3
VTRP4    trip_p4  0  4
VTRP5    trip_p5  0  5
VTRP6    trip_p6  0  6
BTRIP    trip_src 0  V = v(trip_k0)
+ + (v(trip_k1) - v(trip_k0)) * min(max((v(trip_u) - v(trip_p0)) / (v(trip_p1) - v(trip_p0)), 0), 1)
+ + (v(trip_k2) - v(trip_k1)) * min(max((v(trip_u) - v(trip_p1)) / (v(trip_p2) - v(trip_p1)), 0), 1)
+ + (v(trip_k3) - v(trip_k2)) * min(max((v(trip_u) - v(trip_p2)) / (v(trip_p3) - v(trip_p2)), 0), 1)
+ + (v(trip_k4) - v(trip_k3)) * min(max((v(trip_u) - v(trip_p3)) / (v(trip_p4) - v(trip_p3)), 0), 1)
+ + (v(trip_k5) - v(trip_k4)) * min(max((v(trip_u) - v(trip_p4)) / (v(trip_p5) - v(trip_p4)), 0), 1)
+ + (v(trip_k6) - v(trip_k5)) * min(max((v(trip_u) - v(trip_p5)) / (v(trip_p6) - v(trip_p5)), 0), 1)
RTRIP    trip_src VDD 1

.nodeset v(NRST)={vdd}

* 1 pA/V on every node, far below the nA branch currents. Without it the
* point just past a trip can hit a singular matrix and fall back to source
* stepping, which costs a minute or more.
.option rshunt=1e12

.control

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
set trip_knee     = 1.12
set trip_bottom   = 0.9
set trip_travel   = 0.025
set trip_coarse   = 0.004
set trip_approach = 0.002
set trip_fine_start = 0.00005
set trip_fine     = $trip_fine_start
* Fine steps follow a state past the point where a coarse step jumps out of
* it, so the fine pass may find a trip a few mV beyond its coarse bracket.
set trip_overrun  = 0.008
set trip_ok       = 1
set trip_fall     = ( )
set trip_rise     = ( )
let trip_calc     = @VTRK0[dc]
set trip_start    = "$&trip_calc"
let trip_calc     = max(trip_calc, $trip_knee)
set trip_top      = "$&trip_calc"

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
foreach trip_code $trip_codes
  set trip_pass = 1
  set trip_retry = 0
  set trip_fine = $trip_fine_start
  let trip_calc = $trip_passes + 1
  set trip_pass_end = "$&trip_calc"
  while $trip_pass < $trip_pass_end

    * A fresh circuit for every sweep: an operating point that starts from
    * the end of the previous sweep can fail to converge at the first point.
    reset
    let trip_bit = floor($trip_code / 16) % 2
    alter ET4 gain = $&trip_bit
    let trip_bit = floor($trip_code / 8) % 2
    alter ET3 gain = $&trip_bit
    let trip_bit = floor($trip_code / 4) % 2
    alter ET2 gain = $&trip_bit
    let trip_bit = floor($trip_code / 2) % 2
    alter ET1 gain = $&trip_bit
    let trip_bit = $trip_code % 2
    alter ET0 gain = $&trip_bit

    * path knots and point counts
    let trip_k = vector(7) * 0 + $trip_top
    let trip_n = vector(7) * 0 + 1
    let trip_k[0] = $trip_start
    let trip_n[1] = 2
    if $trip_pass = 1
      let trip_k[2] = $trip_knee
      let trip_n[2] = ceil(($trip_top - $trip_knee) / $trip_travel) + 1
      let trip_k[3] = $trip_bottom
      let trip_n[3] = ceil(($trip_knee - $trip_bottom) / $trip_coarse)
      let trip_k[4] = $trip_knee
      let trip_n[4] = trip_n[3]
      set trip_fall_seg = 3
      set trip_rise_seg = 4
      let trip_last = 3 + $trip_rising
    else
      let trip_k[2] = min($trip_fall_hi + 0.02, $trip_top)
      let trip_n[2] = ceil(($trip_top - trip_k[2]) / $trip_travel) + 1
      let trip_k[3] = $trip_fall_hi
      let trip_n[3] = ceil((trip_k[2] - $trip_fall_hi) / $trip_approach) + 1
      let trip_k[4] = $trip_fall_lo - $trip_overrun
      let trip_n[4] = ceil(($trip_fall_hi - $trip_fall_lo + $trip_overrun) / $trip_fine)
      set trip_fall_seg = 4
      set trip_rise_seg = 6
      let trip_last = 4
      if $trip_rising = 1
        let trip_k[5] = $trip_rise_lo
        let trip_n[5] = ceil(abs($trip_rise_lo - $trip_fall_lo) / $trip_approach) + 1
        let trip_k[6] = $trip_rise_hi + $trip_overrun
        let trip_n[6] = ceil(($trip_rise_hi - $trip_rise_lo + $trip_overrun) / $trip_fine)
        let trip_last = 6
      end
    end
    let trip_p = vector(7) * 0
    let trip_j = 1
    while trip_j < 7
      let trip_p[trip_j] = trip_p[trip_j - 1] + trip_n[trip_j]
      let trip_j = trip_j + 1
    end
    let trip_calc = trip_k[0]
    alter VTRK0 dc = $&trip_calc
    let trip_calc = trip_k[1]
    alter VTRK1 dc = $&trip_calc
    let trip_calc = trip_k[2]
    alter VTRK2 dc = $&trip_calc
    let trip_calc = trip_k[3]
    alter VTRK3 dc = $&trip_calc
    let trip_calc = trip_k[4]
    alter VTRK4 dc = $&trip_calc
    let trip_calc = trip_k[5]
    alter VTRK5 dc = $&trip_calc
    let trip_calc = trip_k[6]
    alter VTRK6 dc = $&trip_calc
    let trip_calc = trip_p[1]
    alter VTRP1 dc = $&trip_calc
    let trip_calc = trip_p[2]
    alter VTRP2 dc = $&trip_calc
    let trip_calc = trip_p[3]
    alter VTRP3 dc = $&trip_calc
    let trip_calc = trip_p[4]
    alter VTRP4 dc = $&trip_calc
    let trip_calc = trip_p[5]
    alter VTRP5 dc = $&trip_calc
    let trip_calc = trip_p[6]
    alter VTRP6 dc = $&trip_calc
    let trip_calc = trip_p[$trip_fall_seg - 1]
    set trip_fall_from = "$&trip_calc"
    let trip_calc = trip_p[$trip_fall_seg]
    set trip_fall_to = "$&trip_calc"
    let trip_calc = trip_p[$trip_rise_seg - 1]
    set trip_rise_from = "$&trip_calc"
    let trip_calc = trip_p[$trip_rise_seg]
    set trip_rise_to = "$&trip_calc"
    let trip_calc = trip_p[trip_last]
    set trip_end = "$&trip_calc"

    dc VTRU 0 $trip_end 1
    let trip_path = v(trip_src)
    let trip_pin = v(VDD)
    let trip_released = v(NRST) gt 0.5 * v(VDD)
    * A fine sweep can stop at the fold itself, where the state it follows
    * ends; other point positions usually pass, so pass 2 is retried twice.
    if length(trip_released) < $trip_end + 1
      if $trip_pass = 2 and $trip_retry < 2
        echo "trip search: sweep stopped early, code $trip_code, pass 2, retried with another fine step"
        let trip_calc = $trip_retry + 1
        set trip_retry = "$&trip_calc"
        let trip_calc = $trip_fine * 1.37
        set trip_fine = "$&trip_calc"
        destroy all
        continue
      end
      set trip_ok = 0
      echo "trip search: sweep stopped early, code $trip_code, pass $trip_pass"
      break
    end

    * falling trip, released above and reset below
    if trip_released[$trip_fall_from] < 0.5
      set trip_ok = 0
      echo "trip search: not released above the falling trip, code $trip_code, pass $trip_pass"
      wrdata trip_search_fail.txt trip_path trip_pin trip_released
      break
    end
    if trip_released[$trip_fall_to] > 0.5
      set trip_ok = 0
      echo "trip search: no falling trip in the bracket, code $trip_code, pass $trip_pass"
      wrdata trip_search_fail.txt trip_path trip_pin trip_released
      break
    end
    let trip_i = $trip_fall_from + 1
    while trip_released[trip_i] > 0.5
      let trip_i = trip_i + 1
    end
    let trip_calc = trip_path[trip_i - 1]
    set trip_fall_hi = "$&trip_calc"
    let trip_calc = trip_path[trip_i]
    set trip_fall_lo = "$&trip_calc"
    let trip_calc = (trip_pin[trip_i - 1] + trip_pin[trip_i]) / 2
    set trip_fall_at = "$&trip_calc"

    * rising trip, reset below and released above
    if $trip_rising = 1
      if trip_released[$trip_rise_from] > 0.5
        set trip_ok = 0
        echo "trip search: not in reset below the rising trip, code $trip_code, pass $trip_pass"
        wrdata trip_search_fail.txt trip_path trip_pin trip_released
        break
      end
      if trip_released[$trip_rise_to] < 0.5
        set trip_ok = 0
        echo "trip search: no rising trip in the bracket, code $trip_code, pass $trip_pass"
        wrdata trip_search_fail.txt trip_path trip_pin trip_released
        break
      end
      let trip_i = $trip_rise_from + 1
      while trip_released[trip_i] < 0.5
        let trip_i = trip_i + 1
      end
      let trip_calc = trip_path[trip_i - 1]
      set trip_rise_lo = "$&trip_calc"
      let trip_calc = trip_path[trip_i]
      set trip_rise_hi = "$&trip_calc"
      let trip_calc = (trip_pin[trip_i - 1] + trip_pin[trip_i]) / 2
      set trip_rise_at = "$&trip_calc"
    end

    destroy all
    let trip_calc = $trip_pass + 1
    set trip_pass = "$&trip_calc"
  end

  if $trip_ok = 0
    break
  end
  set trip_fall = ( $trip_fall $trip_fall_at )
  if $trip_rising = 1
    set trip_rise = ( $trip_rise $trip_rise_at )
  end
end

.endc
