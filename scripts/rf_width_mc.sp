* rf_width_mc: Monte Carlo of the TIA's Rf halves on rppd, w = 1 um and 2 um
* Checks the sigma of the Rf ratio printed by scripts/rf_width.py against res_typ_mismatch.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.temp 27

* one half's Rf, 4 equal units in series
.subckt rf_string a b w=2e-6 l=8.05e-6
x1 a n1 0 rppd w={w} l={l} b=0 m=1
x2 n1 n2 0 rppd w={w} l={l} b=0 m=1
x3 n2 n3 0 rppd w={w} l={l} b=0 m=1
x4 n3 b 0 rppd w={w} l={l} b=0 m=1
.ends rf_string

* w = 1 um, length for 4.3 kohm
xp1 p1 0 rf_string w=1e-6 l=3.91e-6
xn1 n1 0 rf_string w=1e-6 l=3.91e-6
vp1 p1 0 dc 0.1
vn1 n1 0 dc 0.1

* w = 2 um, the unit of params/tia.toml
xp2 p2 0 rf_string w=2e-6 l=8.05e-6
xn2 n2 0 rf_string w=2e-6 l=8.05e-6
vp2 p2 0 dc 0.1
vn2 n2 0 dc 0.1

.control
set num_threads=1
let runs = 1000

* The seed must be set before the first reset. The values drawn when the deck was read
* come from a time-based seed and differ from run to run.
setseed 42
reset

let rfp1 = vector(runs)
let rfn1 = vector(runs)
let rfp2 = vector(runs)
let rfn2 = vector(runs)
let run = 0
dowhile run < runs
  op
  let rfp1[run] = 0.1 / -i(vp1)
  let rfn1[run] = 0.1 / -i(vn1)
  let rfp2[run] = 0.1 / -i(vp2)
  let rfn2[run] = 0.1 / -i(vn2)
  destroy
  reset
  let run = run + 1
end

* sample sigmas, relative
let ratio1 = rfp1 / rfn1 - 1
let ratio2 = rfp2 / rfn2 - 1
let rf1_mean = mean(rfp1)
let rf2_mean = mean(rfp2)
let rf1_sigma = sqrt(mean((rfp1 - rf1_mean)^2) * runs / (runs - 1)) / rf1_mean
let rf2_sigma = sqrt(mean((rfp2 - rf2_mean)^2) * runs / (runs - 1)) / rf2_mean
let ratio1_sigma = sqrt(mean((ratio1 - mean(ratio1))^2) * runs / (runs - 1))
let ratio2_sigma = sqrt(mean((ratio2 - mean(ratio2))^2) * runs / (runs - 1))
print rf1_mean rf1_sigma ratio1_sigma
print rf2_mean rf2_sigma ratio2_sigma
.endc
.end
