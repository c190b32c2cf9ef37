* ------------------------------------------------------------------------------
* trip.inc          falling and rising trips at each trim code
* ------------------------------------------------------------------------------
* The deck places XDUT on VDD and NRST and sets trip_codes and trip_edges
* (-1 for the falling trip, 1 for the rising one) before this include.
* Afterwards trip_fall, trip_rise, trip_fall_gain and trip_rise_gain hold one
* value a code, trip_supply holds {vdd}, and trip_ok is 1 only if every check
* below passed.
*
* Each trip is bracketed on the whole macro by a DC sweep in 2 mV steps, each
* point starting from the last, from the side where only one state exists.
* The bracket is then crossed in 0.05 mV steps with RST held by the bench in
* the state before the trip, so the leg cannot regenerate. The buffer's flip
* shows as the current that it drives against the hold, and the fine trip
* must fall inside the coarse bracket.

* ------------------------------------------------------------------------------
* Supply, trim pins and hold
* ------------------------------------------------------------------------------
* The supply follows a path of two straight segments in u: K0 to K1 as u
* runs from 0 to N1, then K1 to K2 as u runs on by N2. A DC sweep steps u by
* one, and a transient drives it from the PWL of VPATH.
VPATH    trip_u   0        dc 0 pwl(0 0 1 0)
VK0      trip_k0  0        {vdd}
VK1      trip_k1  0        {vdd}
VK2      trip_k2  0        {vdd}
VN1      trip_n1  0        1
VN2      trip_n2  0        1
BSUP     trip_vs  0        V = v(trip_k0) + (v(trip_k1) - v(trip_k0)) * min(v(trip_u) / v(trip_n1), 1)
+                              + (v(trip_k2) - v(trip_k1)) * max(v(trip_u) - v(trip_n1), 0) / v(trip_n2)
RSUP     trip_vs  VDD      1
ET4      trip_t4  0        VDD 0 0
ET3      trip_t3  0        VDD 0 0
ET2      trip_t2  0        VDD 0 0
ET1      trip_t1  0        VDD 0 0
ET0      trip_t0  0        VDD 0 0
RT4      trip_t4  T4       10k
RT3      trip_t3  T3       10k
RT2      trip_t2  T2       10k
RT1      trip_t1  T1       10k
RT0      trip_t0  T0       10k
EHOLD    trip_hs  0        VDD 0 0
VHOLD    trip_hs  trip_hm  0
RHOLD    trip_hm  xdut.rst 1e15

.nodeset v(NRST)={vdd}

* 1 pA/V on every node keeps the point past a fold off a singular matrix
.option rshunt=1e12

* KLU: the held sweeps converge where the default solver falls back to a
* transient operating point, and transients run about 1.7 times faster
.option klu

.control
let trip_calc = @VK0[dc]
set trip_supply = "$&trip_calc"
let trip_calc = max(trip_calc, 1.12)
set trip_top = "$&trip_calc"
set trip_bottom = 0.9
set trip_coarse = 0.002
set trip_stride = 0.005
set trip_fine = 0.00005
set trip_ok = 1
set trip_fall = ( )
set trip_rise = ( )
set trip_fall_gain = ( )
set trip_rise_gain = ( )

foreach trip_code $trip_codes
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

  foreach trip_dir $trip_edges

    * coarse bracket, whole macro, from the side where only one state exists
    let trip_calc = ($trip_dir lt 0) * $trip_top + ($trip_dir gt 0) * $trip_bottom
    set trip_from = "$&trip_calc"
    let trip_calc = ($trip_dir lt 0) * $trip_bottom + ($trip_dir gt 0) * $trip_top
    set trip_to = "$&trip_calc"
    let trip_calc = floor(abs($trip_to - $trip_from) / $trip_coarse + 0.5)
    set trip_count = "$&trip_calc"
    alter VK0 dc = $trip_from
    alter VK1 dc = $trip_to
    alter VK2 dc = $trip_to
    alter VN1 dc = $trip_count
    alter VN2 dc = 1
    alter @RHOLD[resistance] = 1e15
    dc VPATH 0 $trip_count 1
    let trip_out = v(NRST) / v(VDD)
    let trip_bracket = -1
    meas dc trip_bracket find v(VDD) when trip_out=0.5 cross=1
    set trip_pass = 0
    if trip_bracket gt 0 and (trip_out[0] gt 0.5) eq ($trip_dir lt 0)
      set trip_pass = 1
      set trip_bracket = "$&trip_bracket"
    end
    if $trip_pass = 0
      echo "trip: code $trip_code, edge $trip_dir, no coarse bracket"
      set trip_ok = 0
      break
    end

    * RST held, 5 mV steps to 4 mV short of the bracket, then 0.05 mV steps
    * The solver can fail at a point on a fold of the held circuit and record
    * a point off the path, so the fine grid is moved and the sweep repeated,
    * at most three times.
    set trip_pass = 0
    foreach trip_shift 0 0.0000173 0.0000311
      let trip_calc = $trip_bracket - $trip_dir * (0.004 + $trip_shift)
      set trip_approach = "$&trip_calc"
      let trip_calc = $trip_bracket + $trip_dir * 0.0025
      set trip_end = "$&trip_calc"
      let trip_calc = floor(abs($trip_approach - $trip_from) / $trip_stride + 0.5)
      set trip_count = "$&trip_calc"
      let trip_calc = abs($trip_approach - $trip_from) / $trip_count
      set trip_step = "$&trip_calc"
      let trip_calc = floor(abs($trip_end - $trip_approach) / $trip_fine + 0.5)
      set trip_fine_count = "$&trip_calc"
      let trip_calc = $trip_count + $trip_fine_count
      set trip_total = "$&trip_calc"
      let trip_calc = $trip_dir gt 0
      alter @EHOLD[gain] = $&trip_calc
      alter VK1 dc = $trip_approach
      alter VK2 dc = $trip_end
      alter VN1 dc = $trip_count
      alter VN2 dc = $trip_fine_count
      alter @RHOLD[resistance] = 10
      dc VPATH 0 $trip_total 1

      * A point where the solver fell back to source stepping at a fold is
      * recorded off the path, with u at zero. It takes the values of the
      * point before it, and at most three such points are accepted, so the
      * trip is still resolved to 0.2 mV.
      let trip_index = vector(length(v(trip_u)))
      let trip_u = v(trip_u)
      let trip_path = v(trip_vs)
      let trip_vdd = v(VDD)
      let trip_n = v(xdut.n)
      let trip_drive = abs(i(VHOLD))
      let trip_bad = 0
      let trip_k = 1
      while trip_k lt length(trip_u)
        if abs(trip_u[trip_k] - trip_index[trip_k]) gt 0.01
          let trip_bad = trip_bad + 1
          let trip_u[trip_k] = trip_u[trip_k - 1]
          let trip_path[trip_k] = trip_path[trip_k - 1]
          let trip_vdd[trip_k] = trip_vdd[trip_k - 1]
          let trip_n[trip_k] = trip_n[trip_k - 1]
          let trip_drive[trip_k] = trip_drive[trip_k - 1]
        end
        let trip_k = trip_k + 1
      end

      * the path must run one way from its first knot to its last
      let trip_last = length(trip_path) - 1
      let trip_steps = $trip_dir * (trip_path[1, trip_last] - trip_path[0, trip_last - 1])
      let trip_offpath = abs(trip_path[0] - $trip_from) + abs(trip_path[trip_last] - $trip_end)
      let trip_offpath = trip_offpath + max(0, -vecmin(trip_steps)) + max(0, vecmax(trip_steps) - $trip_step - 1e-9)

      let trip_flip = trip_drive / trip_drive[trip_last]
      let trip_at = -1
      meas dc trip_at find trip_vdd when trip_flip=0.5 rise=1
      let trip_near = trip_at - $trip_dir * 0.0005
      let trip_far = trip_at - $trip_dir * 0.0015
      let trip_n_near = -1
      let trip_n_far = -1
      meas dc trip_n_near find trip_n when trip_vdd=$&trip_near
      meas dc trip_n_far find trip_n when trip_vdd=$&trip_far
      let trip_gain = (trip_n_near - trip_n_far) / (trip_near - trip_far)

      * pass only if every figure exists and the held trip lies in the bracket
      if trip_at gt 0 and trip_flip[$trip_count] lt 0.1 and trip_offpath lt 1e-6 and trip_bad le 3
        if abs(trip_at - $trip_bracket) le $trip_coarse and trip_n_near gt 0 and trip_n_far gt 0
          set trip_pass = 1
        end
      end
      if $trip_pass = 1
        break
      end
      echo "trip: code $trip_code, edge $trip_dir, held sweep with grid shift $trip_shift failed"
      destroy all
    end
    if $trip_pass = 0
      echo "trip: code $trip_code, edge $trip_dir, held sweep did not cross inside the bracket"
      set trip_ok = 0
      break
    end
    if $trip_dir lt 0
      set trip_fall = ( $trip_fall "$&trip_at" )
      set trip_fall_gain = ( $trip_fall_gain "$&trip_gain" )
    else
      set trip_rise = ( $trip_rise "$&trip_at" )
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
