* cp: slope of pumped charge against UP pulse width, offset gated, output held

.param width=0.42n level=0.60
.param period=10n edge=50p reset=0.3n
.param first=3n
.csparam period={period}
.csparam edge={edge}
.csparam reset={reset}
.csparam first={first}
.csparam shortest={width}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Iib vdd ib dc 50u
Vlo vlo 0 0.45
Vmid vmid 0 0.60
Vhi vhi 0 0.75

* OUTPUT HELD AT THE LEVEL
Vout out 0 {level}

* PULSES
* UP rises on the reference edge, DN on the divider edge, and both reset together one reset
* delay after the later one, as the PFD gives them for a late divider.
Vsup sup 0 PULSE(0 {vdd} {first} {edge} {edge} {width} {period})
Vsupb supb 0 PULSE({vdd} 0 {first} {edge} {edge} {width} {period})
Vsdn sdn 0 PULSE(0 {vdd} {first+width-reset} {edge} {edge} {reset} {period})
Vsdnb sdnb 0 PULSE({vdd} 0 {first+width-reset} {edge} {edge} {reset} {period})
Vsgate sgate 0 PULSE(0 {vdd} {first-period/4} {edge} {edge} {period/2} {period})

* KIT INVERTER DRIVERS
Xiup1 nup sup vdd 0 sg13g2_inv_2
Xiup2 up nup vdd 0 sg13g2_inv_8
Xiupb1 nupb supb vdd 0 sg13g2_inv_2
Xiupb2 upb nupb vdd 0 sg13g2_inv_8
Xidn1 ndn sdn vdd 0 sg13g2_inv_2
Xidn2 dn ndn vdd 0 sg13g2_inv_8
Xidnb1 ndnb sdnb vdd 0 sg13g2_inv_2
Xidnb2 dnb ndnb vdd 0 sg13g2_inv_4
Xigate1 ngate sgate vdd 0 sg13g2_inv_1
Xigate2 gate ngate vdd 0 sg13g2_inv_2

* STATIC CONTROLS
* Code 8 on the trim, the offset enabled and every preset open
Vofen offen 0 {vdd}
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vplo plo 0 0
Vpmid pmid 0 0
Vphi phi 0 0

Xcp up upb dn dnb gate offen t0 t1 t2 t3 plo pmid phi vlo vmid vhi out ib vcc vdd 0 cp

.control
set noaskquit
* Nine widths in rising order at each level, one transient a level. Eight periods at the first
* width let the bias lines settle (five left 1.4 % where eight give 0.6 % at tt), then each width
* holds for two periods and the second is measured, so the DN tail from the width before never
* lands in a measured period. The sources are altered half a period after a reference edge,
* where every pulse is low.
let warm = 8
let pitch = 0.2075e-9
let widths = shortest + pitch * vector(9)
let charges = vector(27)
let worst = 0
let high = @vdd[dc]
let index = 0
let change = first + (warm + 1.5) * period
let end = first + (warm + 17.5) * period
foreach level 0.30 0.60 0.90
  alterparam level = $level
  reset
  stop when time > $&change
  tran 5p $&end 0 20p
  let step = 1
  while step < 9
    let w = widths[step]
    let delay = first + w - reset
    alter @vsup[pulse] = [ 0 $&high $&first $&edge $&edge $&w $&period ]
    alter @vsupb[pulse] = [ $&high 0 $&first $&edge $&edge $&w $&period ]
    alter @vsdn[pulse] = [ 0 $&high $&delay $&edge $&edge $&reset $&period ]
    alter @vsdnb[pulse] = [ $&high 0 $&delay $&edge $&edge $&reset $&period ]
    delete all
    if step < 8
      let next = first + (warm + 2 * step + 1.5) * period
      stop when time > $&next
    end
    resume
    let step = step + 1
  end
  let step = 0
  while step < 9
    let from = first + (warm + 2 * step + 0.5) * period
    let to = from + period
    meas tran charge integ i(vout) from=$&from to=$&to
    let charges[index] = charge
    let index = index + 1
    let step = step + 1
  end
  destroy
end

* SLOPES
let slopes = vector(24)
let level_index = 0
foreach tag 030 060 090
  let base = 9 * level_index
  let count = 0
  while count < 8
    let slopes[8 * level_index + count] = (charges[base + count + 1] - charges[base + count]) / pitch
    let count = count + 1
  end
  let part = slopes[8 * level_index, 8 * level_index + 7]
  if vecmin(part) le 0
    echo "slope at $tag is not positive"
    quit 1
  end
  let spread = 100 * (vecmax(part) - vecmin(part)) / mean(part)
  echo "slope_var_{$tag}_pct = $&spread"
  let slope_ua = mean(part) * 1e6
  echo "slope_{$tag}_ua = $&slope_ua"
  if spread gt worst
    let worst = spread
  end
  let level_index = level_index + 1
end
echo "slope_var_pct = $&worst"
.endc
.end
