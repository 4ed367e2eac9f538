* Current ratio of the ratioed mirrors
*
* Each input takes 5 uA for each um of its width, and a follower holds the
* output at the input voltage so that both sides see the same VDS.

vdd vdd 0 {vdd}

* 1:1, two units of 2 x 2 um a side
xmirror_1to1 in_1to1 out_1to1 0 mirror_1to1
iin_1to1 vdd in_1to1 dc 40u
efollow_1to1 hold_1to1 0 in_1to1 0 1
vout_1to1 hold_1to1 out_1to1 dc 0

* 1:4, units of 2 x 2 um
xmirror_1to4 in_1to4 out_1to4 0 mirror_1to4
iin_1to4 vdd in_1to4 dc 20u
efollow_1to4 hold_1to4 0 in_1to4 0 1
vout_1to4 hold_1to4 out_1to4 dc 0

* 2:3, units of 2 x 1 um
xmirror_2to3 in_2to3 out_2to3 0 mirror_2to3
iin_2to3 vdd in_2to3 dc 20u
efollow_2to3 hold_2to3 0 in_2to3 0 1
vout_2to3 hold_2to3 out_2to3 dc 0

.control
op

* ratio over its nominal value for each mirror
let ratio_1to1 = i(vout_1to1) / 40e-6
let ratio_1to4 = i(vout_1to4) / 20e-6
let ratio_2to3 = i(vout_2to3) / 20e-6
let error_1to1 = (ratio_1to1 / 1 - 1) * 100
let error_1to4 = (ratio_1to4 / 4 - 1) * 100
let error_2to3 = (ratio_2to3 / 1.5 - 1) * 100

* the statistic takes one value a sample, so the mirror furthest off is printed
let worst = error_1to1
if abs(error_1to4) > abs(worst)
  let worst = error_1to4
end
if abs(error_2to3) > abs(worst)
  let worst = error_2to3
end

echo "mirror_1to1: ratio $&ratio_1to1 against 1"
echo "mirror_1to4: ratio $&ratio_1to4 against 4"
echo "mirror_2to3: ratio $&ratio_2to3 against 1.5"
echo "error_1to1_pct = $&error_1to1"
echo "error_1to4_pct = $&error_1to4"
echo "error_2to3_pct = $&error_2to3"
echo "ratio_error_pct = $&worst"
.endc
.end
