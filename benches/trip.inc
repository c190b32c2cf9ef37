* ------------------------------------------------------------------------------
* trip.inc          falling and rising trips at each trim code
* ------------------------------------------------------------------------------
* In: trip_codes, trip_edges (-1 falls, 1 rises). Out: trip_fall, trip_rise and
* their gains a code each, trip_supply at {vdd}, trip_ok at 1 if all passed.

* ------------------------------------------------------------------------------
* Supply path, trim pins and hold
* ------------------------------------------------------------------------------
* The set point runs from K0 to K1 while u steps from 0 to N1, then on to K2
* by N2 more steps. A DC sweep steps u by one, and a transient drives it from
* the PWL of VPATH.
VPATH    trip_u    0         dc 0 pwl(0 0 1 0)
VK0      trip_k0   0         {vdd}
VK1      trip_k1   0         {vdd}
VK2      trip_k2   0         {vdd}
VN1      trip_n1   0         1
VN2      trip_n2   0         1
VDIR     trip_dir  0         -1
VSERVO   trip_gain 0         0
BP1      trip_p1   0         V = min(max(v(trip_u) / v(trip_n1), 0), 1)
BP2      trip_p2   0         V = min(max((v(trip_u) - v(trip_n1)) / v(trip_n2), 0), 1)
BP3      trip_p3   0         V = min(max(v(trip_u) - v(trip_n1) - v(trip_n2), 0), 1)
BP4      trip_p4   0         V = min(max((v(trip_u) - v(trip_n1) - v(trip_n2) - 1) / 28, 0), 1)
BP5      trip_p5   0         V = min(max((v(trip_u) - v(trip_n1) - v(trip_n2) - 29) / 50, 0), 1)
BSET     trip_set  0         V = v(trip_k0) + (v(trip_k1) - v(trip_k0)) * v(trip_p1)
+                                + (v(trip_k2) - v(trip_k1)) * v(trip_p2)

* The servo moves VDD until the hold on B carries no current, at most 50 mV
* from the set point. Its gain rises over 28 steps of a quarter decade, so VDD
* settles from the set point without a jump.
BSUP     VDD       0         V = v(trip_set) + 0.05 * tanh(v(trip_gain) * (pow(10, 7 * v(trip_p4) - 7) - 1e-7)
+                                * i(VHOLD) / 0.05)

ET4      trip_t4   0         VDD 0 0
ET3      trip_t3   0         VDD 0 0
ET2      trip_t2   0         VDD 0 0
ET1      trip_t1   0         VDD 0 0
ET0      trip_t0   0         VDD 0 0
RT4      trip_t4   T4        10k
RT3      trip_t3   T3        10k
RT2      trip_t2   T2        10k
RT1      trip_t1   T1        10k
RT0      trip_t0   T0        10k

* B, the Schmitt output, held D off its pre-trip rail. D runs from 1 mV to
* 0.32 V in 50 steps of 1/20 decade and stops short of the switching level of
* RST. Closer to the rail the leakage at ff_hot outweighs the pull-up.
BD       trip_d    0         V = 1e-3 * v(trip_p3) * pow(10, 2.5 * v(trip_p5))
BHOLD    trip_hs   0         V = (1 - v(trip_dir)) / 2 * v(VDD) + v(trip_dir) * v(trip_d)
VHOLD    trip_hs   trip_hm   0
RHOLD    trip_hm   xdut.xbuf.b 1e15

.nodeset v(NRST)={vdd}

* 1 pA/V on every node keeps the coarse sweep past a fold off a singular matrix
.option rshunt=1e12

.control
let trip_calc = @VK0[dc]
set trip_supply = "$&trip_calc"
let trip_calc = max(trip_calc, 1.12)
set trip_top = "$&trip_calc"
set trip_ok = 1
set trip_fall = ( )
set trip_rise = ( )
set trip_fall_gain = ( )
set trip_rise_gain = ( )

foreach trip_code $trip_codes
  foreach trip_bit 4 3 2 1 0
    let trip_calc = floor($trip_code / 2 ^ $trip_bit) % 2
    alter ET$trip_bit gain = $&trip_calc
  end

  * The low end is 0.92 V: at ss_cold the operating point at 0.90 V and the
  * first steps above it stopped in the npn array with "timestep too small".
  foreach trip_dir $trip_edges
    alter VDIR dc = $trip_dir
    let trip_calc = ($trip_dir lt 0) * $trip_top + ($trip_dir gt 0) * 0.92
    set trip_from = "$&trip_calc"

    * ------------------------------------------------------------------------
    * Coarse bracket, whole macro, from the end where one state is expected;
    * a fresh point at 0.92 V can still land released below the falling trip
    * ------------------------------------------------------------------------
    let trip_calc = ($trip_dir lt 0) * 0.92 + ($trip_dir gt 0) * $trip_top
    let trip_count = ceil(abs(trip_calc - $trip_from) / 0.002 - 1e-6)
    alter VK0 dc = $trip_from
    alter VK1 dc = $&trip_calc
    alter VK2 dc = $&trip_calc
    alter VN1 dc = $&trip_count
    alter VN2 dc = 1
    alter @RHOLD[resistance] = 1e15
    dc VPATH 0 $&trip_count 1

    * every point on its path, one way and no step longer than the grid
    let trip_set = v(trip_set)
    let trip_steps = $trip_dir * (trip_set[1, length(trip_set) - 1] - trip_set[0, length(trip_set) - 2])
    let trip_offpath = vecmax(abs(v(trip_u) - vector(length(trip_set)))) + max(0, -vecmin(trip_steps)) + max(0, vecmax(trip_steps) - 0.002 - 1e-9)
    let trip_out = v(NRST) / v(VDD)
    let trip_bracket = -1
    meas dc trip_bracket find v(VDD) when trip_out=0.5 cross=1
    if trip_offpath gt 1e-6 or trip_bracket lt 0 or (trip_out[0] gt 0.5) ne ($trip_dir lt 0)
      echo "trip: code $trip_code, edge $trip_dir, no coarse bracket on the path"
      set trip_ok = 0
      break
    end
    set trip_bracket = "$&trip_bracket"
    destroy all

    * ------------------------------------------------------------------------
    * Fine trip, B held
    * ------------------------------------------------------------------------
    * B is let off its rail 4 mV short of the bracket. Each point of the
    * servo's curve is a supply at which the free macro rests with B there, and
    * the falling trip is its lowest point while NRST is high (the rising trip
    * its highest while NRST is low), where the two states meet.
    let trip_calc = $trip_bracket - $trip_dir * 0.004
    let trip_count = ceil(abs(trip_calc - $trip_from) / 0.005)
    alter VK1 dc = $&trip_calc
    alter VK2 dc = $&trip_calc
    alter VN1 dc = $&trip_count
    alter VSERVO dc = 1e8
    alter @RHOLD[resistance] = 10
    let trip_first = trip_count + 30
    let trip_last = trip_first + 50
    dc VPATH 0 $&trip_last 1

    let trip_set = v(trip_set)
    let trip_steps = $trip_dir * (trip_set[1, trip_last] - trip_set[0, trip_last - 1])
    let trip_offpath = vecmax(abs(v(trip_u) - vector(trip_last + 1))) + max(0, -vecmin(trip_steps)) + max(0, vecmax(trip_steps) - 0.005 - 1e-9)
    if trip_offpath gt 1e-6
      echo "trip: code $trip_code, edge $trip_dir, held sweep left its path"
      set trip_ok = 0
      break
    end

    * best balanced point in the pre-trip state, which must have such
    * neighbours within 0.1 mV
    let trip_curve = v(VDD)[trip_first, trip_last]
    let trip_state = ((v(NRST)[trip_first, trip_last] / trip_curve gt 0.5) eq ($trip_dir lt 0)) * (abs(i(VHOLD)[trip_first, trip_last]) lt 1e-9)
    let trip_score = $trip_dir * trip_curve - 10 * (1 - trip_state)
    let trip_best = vecmax((trip_score eq vecmax(trip_score)) * vector(length(trip_score)))
    let trip_turned = trip_best gt 0 and trip_best lt length(trip_score) - 1
    if trip_turned
      let trip_calc = max(abs(trip_curve[trip_best - 1] - trip_curve[trip_best]), abs(trip_curve[trip_best + 1] - trip_curve[trip_best]))
      let trip_turned = trip_state[trip_best - 1] * trip_state[trip_best] * trip_state[trip_best + 1] * (trip_calc lt 1e-4)
    end
    if trip_turned eq 0
      echo "trip: code $trip_code, edge $trip_dir, no turning point on the balanced curve"
      set trip_ok = 0
      break
    end
    let trip_at = trip_curve[trip_best]
    set trip_at = "$&trip_at"
    if abs($trip_at - $trip_bracket) gt 0.002
      echo "trip: code $trip_code, edge $trip_dir, fine trip outside the coarse bracket"
      set trip_ok = 0
      break
    end
    destroy all

    * ------------------------------------------------------------------------
    * Node gain, B on its pre-trip rail
    * ------------------------------------------------------------------------
    * The path stops 0.25 mV short of the trip, because past it the Schmitt's
    * drive into the hold swings and the solver can land in another state.
    let trip_calc = $trip_at - $trip_dir * 0.002
    let trip_count = ceil(abs(trip_calc - $trip_from) / 0.005)
    alter VK1 dc = $&trip_calc
    alter VN1 dc = $&trip_count
    let trip_calc = $trip_at - $trip_dir * 0.00025
    alter VK2 dc = $&trip_calc
    alter VN2 dc = 7
    alter VSERVO dc = 0
    let trip_last = trip_count + 7
    dc VPATH 0 $&trip_last 1

    let trip_set = v(trip_set)
    let trip_steps = $trip_dir * (trip_set[1, trip_last] - trip_set[0, trip_last - 1])
    let trip_offpath = vecmax(abs(v(trip_u) - vector(trip_last + 1))) + max(0, -vecmin(trip_steps)) + max(0, vecmax(trip_steps) - 0.005 - 1e-9)
    let trip_near = $trip_at - $trip_dir * 0.0005
    let trip_far = $trip_at - $trip_dir * 0.0015
    let trip_n_near = -1
    let trip_n_far = -1
    meas dc trip_n_near find v(xdut.n) when v(VDD)=$&trip_near
    meas dc trip_n_far find v(xdut.n) when v(VDD)=$&trip_far
    if trip_offpath gt 1e-6 or trip_n_near lt 0 or trip_n_far lt 0
      echo "trip: code $trip_code, edge $trip_dir, no node gain on the held path"
      set trip_ok = 0
      break
    end
    let trip_gain = (trip_n_near - trip_n_far) / (trip_near - trip_far)
    if $trip_dir lt 0
      set trip_fall = ( $trip_fall $trip_at )
      set trip_fall_gain = ( $trip_fall_gain "$&trip_gain" )
    else
      set trip_rise = ( $trip_rise $trip_at )
      set trip_rise_gain = ( $trip_rise_gain "$&trip_gain" )
    end
    destroy all
  end

  if $trip_ok = 0
    break
  end
end
alter @RHOLD[resistance] = 1e15
.endc
