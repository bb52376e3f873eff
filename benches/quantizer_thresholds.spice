* Quantizer thresholds from the search

.control
run
linearize v(vdda) v(v1) v(v2) v(vmid) v(coml) v(compm) v(comph)
let ynode = 2*(v(v1)-v(vmid)) + 3*(v(v2)-v(vmid))
let half = v(vdda)[0]/2

* Bracket each threshold between the highest y that read 0 and the lowest y that read 1. y is read
* 10 ns after the clock edge, before the strobe, and the decision 500 ns later.
let first = vector(3)
let first[0] = 9
let first[1] = 1
let first[2] = 17
let below = vector(3)*0 - 1
let above = vector(3)*0 + 1
let m = 0
while m < 3
  let n = first[m]
  while n < first[m] + 8
    let k = floor((2u + n*2u + 10n)/10n + 0.5)
    let kd = floor((2u + n*2u + 500n)/10n + 0.5)
    if m = 0
      let decision = v(coml)[kd]
    end
    if m = 1
      let decision = v(compm)[kd]
    end
    if m = 2
      let decision = v(comph)[kd]
    end
    if decision gt half
      if ynode[k] lt above[m]
        let above[m] = ynode[k]
      end
    else
      if ynode[k] gt below[m]
        let below[m] = ynode[k]
      end
    end
    let n = n + 1
  end
  let m = m + 1
end
let bracket = above - below
let threshold = (above + below)/2
echo quantizer: lower, middle and upper brackets in V
print below above bracket

* Count a threshold only where the comparator read both levels within 4 mV. The residue of its last
* decision can make it read the same y both ways once the steps reach 1 mV, so a 1 that lies below
* a 0 by less than one step still counts, at the midpoint.
let found = (below gt -1) & (above lt 1) & (bracket gt -1m) & (bracket lt 4m)
if found[0] = 1
  let threshold_low_mv = threshold[0]*1000
  print threshold_low_mv
else
  echo quantizer: no lower threshold within 4 mV
end
if found[1] = 1
  let offset_mid_mv = threshold[1]*1000
  print offset_mid_mv
else
  echo quantizer: no middle threshold within 4 mV
end
if found[2] = 1
  let threshold_high_mv = threshold[2]*1000
  print threshold_high_mv
else
  echo quantizer: no upper threshold within 4 mV
end
if (found[0] = 1) & (found[1] = 1)
  let lower_gap_units = (threshold[1] - threshold[0])/unit_step
  print lower_gap_units
end
if (found[1] = 1) & (found[2] = 1)
  let upper_gap_units = (threshold[2] - threshold[1])/unit_step
  print upper_gap_units
end
.endc
