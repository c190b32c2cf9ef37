* ------------------------------------------------------------------------------
* trip.inc          falling and rising trips at each trim code
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, trim pins and holds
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

* While trip_on is 1 the Schmitt output B sits on its pre-trip rail through
* 10 ohm and the restorer output A near VDD/2 through 100 kohm. RST, NRST and
* the hysteresis switch follow B, and nothing after N has gain left, so every
* point of a sweep has one solution. The trip is where A passes VDD/2 (or
* trip_level of VDD), which is where the current that holds A changes sign.
ERAIL    trip_rail 0         VDD 0 1
BHOLD    trip_rail xdut.xbuf.b I = v(trip_on) * v(trip_rail, xdut.xbuf.b) / 10
EMID     trip_mid  0         VDD 0 0.5
BMID     trip_mid  xdut.xbuf.a I = v(trip_on) * v(trip_mid, xdut.xbuf.a) / 100k
VON      trip_on   0         dc 1 pwl(0 1 1 1)

.control
save v(VDD) v(NRST) v(xdut.n) v(xdut.xbuf.a)

* No transient fallback for a failed operating point. At ss and 0.97 V the
* fallback landed where every later point of the sweep needed one too, and
* a pass that fails at once is run again from a moved start.
optran 0 0 0 0 0 0
let trip_calc = @VSUP[dc]
set trip_supply = "$&trip_calc"
let trip_calc = max(trip_calc, 1.12)
set trip_top = "$&trip_calc"
if $?trip_level = 0
  set trip_level = 0.5
end
set trip_passes = ( 1 2 3 )
if $?trip_bracket
  if $trip_bracket = 0
    set trip_passes = ( 1 2 )
  end
end
alter EMID gain = $trip_level
set trip_fall = ( )
set trip_rise = ( )
set trip_fall_gain = ( )
set trip_rise_gain = ( )

foreach trip_code $trip_codes
  foreach trip_edge $trip_edges
    * Falling from the top to 0.92 V with B high, rising from 0.96 V to
    * 1.12 V with B low, each pass from a reset circuit
    let trip_calc = ($trip_edge lt 0) * $trip_top + ($trip_edge gt 0) * 0.96
    set trip_from = "$&trip_calc"

    * With trip_follow set, a falling trip after the first is read by the
    * fine sweep alone, started that far above the last code's trip, for
    * codes in rising order
    set trip_edge_passes = ( $trip_passes )
    set trip_fine_n = 91
    if $?trip_follow and $?trip_last_fall and $trip_edge lt 0
      let trip_calc = $trip_last_fall + $trip_follow
      set trip_first = "$&trip_calc"
      set trip_edge_passes = ( 2 )
      set trip_fine_n = 141
    end
    let trip_calc = ($trip_edge lt 0) * 0.92 + ($trip_edge gt 0) * 1.12
    set trip_to = "$&trip_calc"
    let trip_rail = ($trip_edge lt 0)
    set trip_where = "trip: code $trip_code, edge $trip_edge,"
    foreach trip_pass $trip_edge_passes
      * A fresh operating point of the whole macro fails now and then at
      * points where the held macro converges a few mV away. A pass whose
      * analysis stops is run again from a start moved away from the trip,
      * three times at most. signoff voids a deck whose log holds any ngspice
      * error, so only the trim search, which reads ngspice's exit code, gets
      * a figure from a later try.
      set trip_done = 0
      foreach trip_try 0 1 2
        if $trip_done = 0
          reset
          foreach trip_bit 4 3 2 1 0
            let trip_calc = floor($trip_code / 2 ^ $trip_bit) % 2
            alter ET$trip_bit gain = $&trip_calc
          end
          alter ERAIL gain = $&trip_rail
          alter EMID gain = $trip_level
          alter VON dc = 1
          let trip_calc = $trip_from - $trip_edge * $trip_try * 0.004
          set trip_start = "$&trip_calc"

          if $trip_pass = 1
            * coarse held sweep, 2 mV steps; s < 0 before the trip
            let trip_step = $trip_edge * 0.002
            let trip_n = floor(abs($trip_to - $trip_start) / 0.002 + 1e-6) + 1
            let trip_calc = $trip_start + trip_step * (trip_n - 0.5)
            dc VSUP $trip_start $&trip_calc $&trip_step
            let trip_bad = 1
            let trip_bad = length(v(VDD)) ne trip_n or vecmax(abs(v(VDD) - $trip_start - trip_step * vector(trip_n))) gt 1e-7
            if trip_bad ne 0
              echo "$trip_where the coarse held sweep left its path (try $trip_try)"
            else
              set trip_done = 1
              let trip_s = $trip_edge * ($trip_level * v(VDD) - v(xdut.xbuf.a))
              let trip_post = trip_s ge 0
              let trip_hit = vecmin(trip_post * vector(trip_n) + (1 - trip_post) * 1e9)
              if trip_post[0] ne 0
                echo "$trip_where first point of the coarse held sweep past the trip"
                quit 1
              end
              if trip_hit gt trip_n
                echo "$trip_where no trip in the coarse held sweep"
                quit 1
              end
              let trip_calc = max(trip_hit - 2, 0)
              let trip_first = v(VDD)[trip_calc]
              set trip_first = "$&trip_first"
            end
            destroy all
          end

          if $trip_pass = 2
            * fine held sweep, 0.05 mV steps from two coarse steps before the crossing
            let trip_step = $trip_edge * 0.00005
            let trip_n = $trip_fine_n + 14 * $trip_try
            let trip_calc = $trip_first - trip_step * 14 * $trip_try
            set trip_start = "$&trip_calc"
            let trip_calc = $trip_start + trip_step * (trip_n - 0.5)
            dc VSUP $trip_start $&trip_calc $&trip_step
            let trip_bad = 1
            let trip_bad = length(v(VDD)) ne trip_n or vecmax(abs(v(VDD) - $trip_start - trip_step * vector(trip_n))) gt 1e-7
            if trip_bad ne 0
              echo "$trip_where the fine held sweep left its path (try $trip_try)"
            else
              set trip_done = 1
              let trip_s = $trip_edge * ($trip_level * v(VDD) - v(xdut.xbuf.a))
              let trip_post = trip_s ge 0
              let trip_turns = 0
              let trip_turns = mean(abs(trip_post[1, trip_n - 1] - trip_post[0, trip_n - 2])) * (trip_n - 1)
              if trip_post[0] ne 0 or trip_post[trip_n - 1] ne 1 or trip_turns ne 1
                echo "$trip_where the fine held sweep does not cross once from the pre-trip side"
                quit 1
              end

              * trip between two points, N's gain from 1.5 mV to 0.5 mV before it
              let trip_hit = vecmin(trip_post * vector(trip_n) + (1 - trip_post) * 1e9)
              if trip_hit lt 31
                echo "$trip_where the fine held sweep starts too late for the gain"
                quit 1
              end
              let trip_at = v(VDD)[trip_hit - 1] - trip_step * trip_s[trip_hit - 1] / (trip_s[trip_hit] - trip_s[trip_hit - 1])
              let trip_place = (trip_at - $trip_start) / trip_step
              let trip_near = v(xdut.n)[floor(trip_place) - 10]
              let trip_far = v(xdut.n)[floor(trip_place) - 30]
              let trip_gain = (trip_near - trip_far) / (v(VDD)[floor(trip_place) - 10] - v(VDD)[floor(trip_place) - 30])
              set trip_at = "$&trip_at"
              set trip_gain = "$&trip_gain"
              echo "$trip_where held trip $trip_at V, node gain $trip_gain V/V"
            end
            destroy all
          end

          if $trip_pass = 3
            * Bracket: the free macro on a slow ramp from 2 mV before the held
            * trip to 2 mV past it, B let go at 12 us, 40 us more to flip. At
            * ss_cold the free macro took 27 us to flip 2 mV past the held trip,
            * while N and A rang. A DC sweep of the free macro can follow the
            * unstable middle branch of its window for several mV.
            let trip_near = $trip_at - $trip_edge * 0.002
            let trip_end = $trip_at + $trip_edge * 0.002
            alter VSUP dc = $trip_start
            alter @VSUP[pwl] = [ 0 $trip_start 10u $&trip_near 15u $&trip_near 35u $&trip_end 75u $&trip_end ]
            alter @VON[pwl] = [ 0 1 12u 1 13u 0 ]
            * 10 ns at most: with 20 ns the rising flip at ff_hot stopped
            * with "timestep too small" in the npn array
            tran 10n 75u 0 10n
            let trip_bad = 1
            let trip_bad = vecmax(time) lt 74.9u
            if trip_bad ne 0
              echo "$trip_where the bracket transient stopped (try $trip_try)"
            else
              set trip_done = 1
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
            end
            destroy all
            alter @VON[pwl] = [ 0 1 1 1 ]
            alter @VSUP[pwl] = [ 0 $trip_supply 1 $trip_supply ]
          end
        end
      end

      if $trip_done = 0
        echo "$trip_where pass $trip_pass stopped in the solver three times"
        quit 1
      end
    end

    if $trip_edge lt 0
      set trip_fall = ( $trip_fall $trip_at )
      set trip_last_fall = $trip_at
      set trip_fall_gain = ( $trip_fall_gain $trip_gain )
    else
      set trip_rise = ( $trip_rise $trip_at )
      set trip_rise_gain = ( $trip_rise_gain $trip_gain )
    end
  end
end

* the last code, the corner's supply and A and B free for the deck after this
alter VON dc = 0
alter VSUP dc = $trip_supply
alter @VON[pwl] = [ 0 0 1 0 ]
.endc
