sampler aperture and clock to q
.include $ROOT/spice/sampler.sp

* set the supply and the sweep
Vdd vdd 0 {vdd}
.param old=0 shift=-62.5p
.param first=100p second=350p centre=62.5p

* drive the clock onto a fixed 30 fF, so that wirescale moves only the sampler wires
Vclock clock_in 0 pwl(0 0 {first-10p} 0 {first+10p} {vdd} {first+115p} {vdd} {first+135p} 0
+ {second-10p} 0 {second+10p} {vdd})
Nclock_n1 clock_mid clock_in 0 0 nmos_rvt l=20n nfin=4
Nclock_p1 clock_mid clock_in vdd vdd pmos_rvt l=20n nfin=4
Nclock_n2 clk clock_mid 0 0 nmos_rvt l=20n nfin=24
Nclock_p2 clk clock_mid vdd vdd pmos_rvt l=20n nfin=24
Cclock clk 0 {30f*cscale}

* feed the sampler that last took the old bit
Vfrom_old in_from_old 0 pwl(0 {(1-old)*vdd} {second+shift-10p} {(1-old)*vdd} {second+shift+10p} {old*vdd})
Vfrom_old_b inb_from_old 0 pwl(0 {old*vdd} {second+shift-10p} {old*vdd} {second+shift+10p} {(1-old)*vdd})
Nd_from_old_n d_from_old in_from_old 0 0 nmos_rvt l=20n nfin=1
Nd_from_old_p d_from_old in_from_old vdd vdd pmos_rvt l=20n nfin=1
Ndb_from_old_n db_from_old inb_from_old 0 0 nmos_rvt l=20n nfin=1
Ndb_from_old_p db_from_old inb_from_old vdd vdd pmos_rvt l=20n nfin=1
Cd_from_old d_from_old 0 1f
Cdb_from_old db_from_old 0 1f
Xfrom_old d_from_old db_from_old clk q_from_old qb_from_old vdd 0 sampler
Cq_from_old q_from_old 0 0.6f

* feed the sampler that last took the new bit
Vfrom_new in_from_new 0 pwl(0 {old*vdd} {first+centre-10p} {old*vdd} {first+centre+10p} {(1-old)*vdd}
+ {second+shift-10p} {(1-old)*vdd} {second+shift+10p} {old*vdd})
Vfrom_new_b inb_from_new 0 pwl(0 {(1-old)*vdd} {first+centre-10p} {(1-old)*vdd} {first+centre+10p} {old*vdd}
+ {second+shift-10p} {old*vdd} {second+shift+10p} {(1-old)*vdd})
Nd_from_new_n d_from_new in_from_new 0 0 nmos_rvt l=20n nfin=1
Nd_from_new_p d_from_new in_from_new vdd vdd pmos_rvt l=20n nfin=1
Ndb_from_new_n db_from_new inb_from_new 0 0 nmos_rvt l=20n nfin=1
Ndb_from_new_p db_from_new inb_from_new vdd vdd pmos_rvt l=20n nfin=1
Cd_from_new d_from_new 0 1f
Cdb_from_new db_from_new 0 1f
Xfrom_new d_from_new db_from_new clk q_from_new qb_from_new vdd 0 sampler
Cq_from_new q_from_new 0 0.6f

.tran 0.1p 465p 0 0.5p

.control
* Keep results between runs in shell variables, because each run opens a new
* plot and vectors made in the last one are gone.
set steps = 10
set window = ( 150 110 )
set wide_opens = 1
set wide_closes = -1
set narrow_opens = 1
set narrow_closes = -1

* sweep both data directions
foreach direction 0 1
  alterparam old = $direction
  let polarity = 1 - 2 * $direction
  set polarity = "$&polarity"

  * measure clock to q with centred data
  foreach offset -62.5p 62.5p
    alterparam shift = $offset
    reset
    run
    * take each crossing as the first sample past mid-supply on a 0.1 ps grid
    linearize v(clk) v(q_from_old) v(q_from_new) v(vdd)
    let half = v(vdd)[0] / 2
    let after = time gt 300p
    let clock_time = vecmin(time + 1 - (v(clk) gt half) * after)
    let delay_old = vecmin(time + 1 - ((v(q_from_old) - half) * ($polarity) gt 0) * after) - clock_time
    let delay_new = vecmin(time + 1 - ((v(q_from_new) - half) * ($polarity) lt 0) * after) - clock_time
    if $offset < 0
      set reference_old = "$&delay_old"
    else
      set reference_new = "$&delay_new"
    end
    destroy all
  end
  if $direction = 0
    set rise_from_old = $reference_old
    set fall_from_new = $reference_new
  else
    set fall_from_old = $reference_old
    set rise_from_new = $reference_new
  end

  * bisect for both edges of the window at each allowed delay
  * A position is decided when both samplers end on the same bit, the q that
  * holds moves less than 10 % of vdd, and the q that moves crosses mid-supply
  * within the allowed percentage of its clock to q with centred data.
  foreach allowed $window
    foreach boundary 0 1
      set low = -30p
      set high = 50p
      repeat $steps
        let middle = ($low + $high) / 2
        set middle = "$&middle"
        alterparam shift = $middle
        reset
        run
        linearize v(clk) v(d_from_old) v(db_from_old) v(q_from_old) v(q_from_new) v(vdd)
        let half = v(vdd)[0] / 2
        let after = time gt 300p
        let clock_time = vecmin(time + 1 - (v(clk) gt half) * after)
        let data_time = vecmin(time + 1 - ((v(d_from_old) - v(db_from_old)) * ($polarity) gt 0) * (time gt 200p))
        let last = length(time) - 1
        let end_old = v(q_from_old)[last]
        let end_new = v(q_from_new)[last]
        let new_old = (end_old - half) * ($polarity) gt 0
        let new_new = (end_new - half) * ($polarity) gt 0
        let delay_old = vecmin(time + 1 - ((v(q_from_old) - half) * ($polarity) gt 0) * after) - clock_time
        let delay_new = vecmin(time + 1 - ((v(q_from_new) - half) * ($polarity) lt 0) * after) - clock_time
        let glitch_old = vecmax(abs(v(q_from_old) - end_old) * after)
        let glitch_new = vecmax(abs(v(q_from_new) - end_new) * after)
        let good_new = new_old * new_new *  (delay_old le $allowed / 100 * $reference_old) * (glitch_new lt 0.2 * half)
        let good_old = (1 - new_old) * (1 - new_new) *  (delay_new le $allowed / 100 * $reference_new) * (glitch_old lt 0.2 * half)
        let inside = (1 - $boundary) * good_new + $boundary * (1 - good_old)
        if inside > 0.5
          set low = $middle
        else
          set high = $middle
        end
        let skew = data_time - clock_time - $middle
        set skew = "$&skew"
        destroy all
      end
      let edge = ($low + $high) / 2 + $skew
      if $allowed = 150
        let wide = (1 - $boundary) * min($wide_opens, edge) + $boundary * max($wide_closes, edge)
        if $boundary = 0
          set wide_opens = "$&wide"
        else
          set wide_closes = "$&wide"
        end
      else
        let narrow = (1 - $boundary) * min($narrow_opens, edge) + $boundary * max($narrow_closes, edge)
        if $boundary = 0
          set narrow_opens = "$&narrow"
        else
          set narrow_closes = "$&narrow"
        end
      end
      echo "direction $direction allowed $allowed boundary $boundary data edge $&edge"
    end
  end
end

* measure the pin edges with centred data
alterparam old = 0
alterparam shift = -62.5p
reset
run
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
meas tran clock_rise trig v(clk) val=$&low rise=1 td=300p targ v(clk) val=$&high rise=1 td=300p
meas tran data_rise trig v(d_from_old) val=$&low rise=1 td=200p targ v(d_from_old) val=$&high rise=1 td=200p
let clock_edge_ps = clock_rise * 1e12
let data_edge_ps = data_rise * 1e12
set clock_edge_ps = "$&clock_edge_ps"
set data_edge_ps = "$&data_edge_ps"
destroy all

* report
let aperture_ps = ($wide_closes - $wide_opens) * 1e12
let setup_ps = -($wide_opens) * 1e12
let hold_ps = $wide_closes * 1e12
let window_10pct_ps = ($narrow_closes - $narrow_opens) * 1e12
let clock_to_q_rise_ps = max($rise_from_old, $rise_from_new) * 1e12
let clock_to_q_fall_ps = max($fall_from_old, $fall_from_new) * 1e12
echo "aperture_ps = $&aperture_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "window_10pct_ps = $&window_10pct_ps"
echo "clock_to_q_rise_ps = $&clock_to_q_rise_ps"
echo "clock_to_q_fall_ps = $&clock_to_q_fall_ps"
echo "clock_edge_ps = $clock_edge_ps"
echo "data_edge_ps = $data_edge_ps"
.endc
.end
