* ------------------------------------------------------------------------------
* trip.inc          falling and rising trips at each trim code
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, trim pins and hold
* ------------------------------------------------------------------------------
VSUP     VDD       0         dc {vdd} pwl(0 {vdd} 1 {vdd})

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

* B, the Schmitt output, held on its pre-trip rail through 10 ohm while
* trip_on is 1. RST, NRST and the hysteresis switch follow B, so the held
* macro has no loop that regenerates and its sweeps meet no fold.
ERAIL    trip_rail 0         VDD 0 1
BHOLD    trip_rail xdut.xbuf.b I = v(trip_on) * v(trip_rail, xdut.xbuf.b) / 10
VON      trip_on   0         dc 1 pwl(0 1 1 1)

* Across the Schmitt's input swing the held nodes move hard within a step,
* and Newton needs more than the default 50 iterations there. No rshunt:
* 1 pA/V on every node moved the trip at tt by 1.1 mV.
.option itl2=400

.control
save v(VDD) v(NRST) v(xdut.n) v(xdut.xbuf.a)
let trip_calc = @VSUP[dc]
set trip_supply = "$&trip_calc"
let trip_calc = max(trip_calc, 1.12)
set trip_top = "$&trip_calc"
if $?trip_level = 0
  set trip_level = 0.5
end
set trip_fall = ( )
set trip_rise = ( )
set trip_fall_gain = ( )
set trip_rise_gain = ( )

foreach trip_code $trip_codes
  * A falling sweep starts at the top with B high, a rising one at 0.92 V with
  * B low. At ss_cold an operating point at 0.90 V stopped in the npn array,
  * and at ff_hot one at the top with B low fell back to a transient one.
  foreach trip_edge $trip_edges
    foreach trip_bit 4 3 2 1 0
      let trip_calc = floor($trip_code / 2 ^ $trip_bit) % 2
      alter ET$trip_bit gain = $&trip_calc
    end
    let trip_calc = ($trip_edge lt 0) * $trip_top + ($trip_edge gt 0) * 0.92
    set trip_from = "$&trip_calc"
    let trip_calc = ($trip_edge lt 0) * 0.92 + ($trip_edge gt 0) * $trip_top
    set trip_to = "$&trip_calc"
    let trip_calc = ($trip_edge lt 0)
    alter ERAIL gain = $&trip_calc
    alter VON dc = 1
    set trip_where = "trip: code $trip_code, edge $trip_edge,"

    * ------------------------------------------------------------------------
    * Coarse held sweep, 2 mV steps over the whole range
    * ------------------------------------------------------------------------
    * s is the Schmitt input A past its level, negative before the trip. A
    * point across A's swing can stop the sweep in the solver (cascoded node,
    * tt, 0.994 V). Then the step after the last point is taken as the coarse
    * crossing, and the fine sweep must confirm it. Each check starts from a
    * failing value, so that a missing vector fails it.
    let trip_step = $trip_edge * 0.002
    let trip_calc = $trip_to + trip_step / 2
    dc VSUP $trip_from $&trip_calc $&trip_step
    let trip_full = floor(abs($trip_to - $trip_from) / 0.002 + 0.5) + 1
    let trip_n = length(v(VDD))
    let trip_bad = 1
    let trip_bad = vecmax(abs(v(VDD) - $trip_from - trip_step * vector(trip_n))) gt 1e-7
    let trip_s = 1
    let trip_s = $trip_edge * ($trip_level - v(xdut.xbuf.a) / v(VDD))
    let trip_post = trip_s ge 0
    let trip_hit = vecmin(trip_post * vector(trip_n) + (1 - trip_post) * 1e9)
    if trip_bad ne 0
      echo "$trip_where the coarse held sweep left its path"
      quit 1
    end
    if trip_post[0] ne 0
      echo "$trip_where first point of the coarse held sweep past the trip"
      quit 1
    end
    if trip_hit gt trip_n and trip_n eq trip_full
      echo "$trip_where no trip in the coarse held sweep"
      quit 1
    end
    let trip_calc = max(min(trip_hit, trip_n) - 2, 0)
    let trip_first = v(VDD)[trip_calc]
    let trip_calc = v(xdut.n)[trip_calc]
    set trip_first = "$&trip_first"
    set trip_path = "$&trip_calc"
    destroy all

    * ------------------------------------------------------------------------
    * Fine held sweep, 0.05 mV steps from one coarse step before the crossing
    * ------------------------------------------------------------------------
    * It starts from a fresh operating point, which must land on the coarse
    * sweep's path. Where that fails (cascoded node, tt, B low) the sweep runs
    * from the range end instead and its last points are read. Jumps onto the
    * first point from the range end stopped in the solver at tt.
    let trip_step = $trip_edge * 0.00005
    let trip_n = 91
    let trip_last = $trip_first + trip_step * (trip_n - 0.5)
    dc VSUP $trip_first $&trip_last $&trip_step
    let trip_bad = 1
    let trip_bad = vecmax(abs(v(VDD) - $trip_first - trip_step * vector(trip_n))) gt 1e-7 or abs(v(xdut.n)[0] - $trip_path) gt 1e-3
    let trip_skip = 0
    if trip_bad ne 0
      echo "$trip_where fresh point off the coarse path, fine sweep from the range end"
      destroy all
      reset
      foreach trip_bit 4 3 2 1 0
        let trip_calc = floor($trip_code / 2 ^ $trip_bit) % 2
        alter ET$trip_bit gain = $&trip_calc
      end
      let trip_calc = ($trip_edge lt 0)
      alter ERAIL gain = $&trip_calc
      alter VON dc = 1
      dc VSUP $trip_from $&trip_last $&trip_step
      let trip_skip = floor(abs($trip_first - $trip_from) / 0.00005 + 0.5)
      let trip_bad = 1
      let trip_bad = vecmax(abs(v(VDD) - $trip_from - trip_step * vector(trip_skip + trip_n))) gt 1e-7
    end
    if trip_bad ne 0
      echo "$trip_where the fine held sweep left its path"
      quit 1
    end
    let trip_v = v(VDD)[trip_skip, trip_skip + trip_n - 1]
    let trip_node = v(xdut.n)[trip_skip, trip_skip + trip_n - 1]
    let trip_s = $trip_edge * ($trip_level - v(xdut.xbuf.a)[trip_skip, trip_skip + trip_n - 1] / trip_v)
    let trip_post = trip_s ge 0
    let trip_turns = 0
    let trip_turns = mean(abs(trip_post[1, trip_n - 1] - trip_post[0, trip_n - 2])) * (trip_n - 1)
    if trip_post[0] ne 0 or trip_post[trip_n - 1] ne 1 or trip_turns ne 1
      echo "$trip_where the fine held sweep does not cross its level once"
      quit 1
    end

    * trip, then N read 0.5 mV and 1.5 mV before it for the gain
    let trip_hit = vecmin(trip_post * vector(trip_n) + (1 - trip_post) * 1e9)
    let trip_at = trip_v[trip_hit - 1] - trip_step * trip_s[trip_hit - 1] / (trip_s[trip_hit] - trip_s[trip_hit - 1])
    let trip_place = (trip_at - $trip_edge * 0.0005 - $trip_first) / trip_step
    let trip_index = floor(trip_place)
    let trip_near = trip_node[trip_index] + (trip_place - trip_index) * (trip_node[trip_index + 1] - trip_node[trip_index])
    let trip_place = trip_place - 20
    let trip_index = floor(trip_place)
    let trip_far = trip_node[trip_index] + (trip_place - trip_index) * (trip_node[trip_index + 1] - trip_node[trip_index])
    let trip_gain = 1e99
    let trip_gain = (trip_near - trip_far) / ($trip_edge * 0.001)
    if trip_gain gt 1e98
      echo "$trip_where no node gain on the fine held sweep"
      quit 1
    end
    set trip_at = "$&trip_at"
    set trip_gain = "$&trip_gain"
    echo "$trip_where held trip $trip_at V, node gain $trip_gain V/V"
    destroy all

    * ------------------------------------------------------------------------
    * Bracket, free macro on a slow ramp through the held trip
    * ------------------------------------------------------------------------
    * DC solutions of the free macro inside its window include the unstable
    * middle branch, which a sweep can follow for several mV, so the bracket
    * is a transient. It starts held at the range end, reaches 2 mV before
    * the trip at 10 us, lets B go at 12 us, ramps 0.2 mV/us to 2 mV past the
    * trip and stays there 30 us. Near the trip the first cut's node takes
    * about 10 us to move, so the flip is allowed until the end.
    let trip_start = $trip_at - $trip_edge * 0.002
    let trip_end = $trip_at + $trip_edge * 0.002
    alter VSUP dc = $trip_from
    alter @VSUP[pwl] = [ 0 $trip_from 10u $&trip_start 15u $&trip_start 35u $&trip_end 65u $&trip_end ]
    alter @VON[pwl] = [ 0 1 12u 1 13u 0 ]
    tran 10n 65u 0 200n
    let trip_out = v(NRST) / v(VDD)
    let trip_settled = -1
    let trip_flip = -1
    meas tran trip_settled find trip_out at=14.9u
    meas tran trip_flip when trip_out=0.5 cross=1 td=15u
    if trip_settled lt -0.5 or (trip_settled gt 0.5) ne ($trip_edge lt 0)
      echo "$trip_where the free macro left its state 2 mV before the held trip"
      quit 1
    end
    if trip_flip lt 0
      echo "$trip_where the free macro did not trip 2 mV past the held trip"
      quit 1
    end
    destroy all

    * The next edge's first operating point failed after this transient, at
    * tt and ss_cold, unless the circuit is reset.
    reset

    if $trip_edge lt 0
      set trip_fall = ( $trip_fall $trip_at )
      set trip_fall_gain = ( $trip_fall_gain $trip_gain )
    else
      set trip_rise = ( $trip_rise $trip_at )
      set trip_rise_gain = ( $trip_rise_gain $trip_gain )
    end
  end
end

* leave the last code, the corner's supply and B free for the bench that
* follows
foreach trip_code $trip_codes
  foreach trip_bit 4 3 2 1 0
    let trip_calc = floor($trip_code / 2 ^ $trip_bit) % 2
    alter ET$trip_bit gain = $&trip_calc
  end
end
alter VON dc = 0
alter VSUP dc = $trip_supply
alter @VON[pwl] = [ 0 0 1 0 ]
alter @VSUP[pwl] = [ 0 $trip_supply 1 $trip_supply ]
.endc
