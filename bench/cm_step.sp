* Docalf common-mode step of the biquad nodes, wide and narrow mode, word 32

.include ../spice/docalf.sp

* SUPPLY
vdd vdd 0 pwl(0 0 50n {vdd})

* DAC, 50 OHM PER SIDE
* Both sides step by 50 mV at 1.2 us with a 100 ps edge, well after the tuning loop has settled.
.param cmstep=0.05
vdacpw dacpw vcmw pwl(0 0 1.2u 0 1.2001u {cmstep})
vdacnw dacnw vcmw pwl(0 0 1.2u 0 1.2001u {cmstep})
rsourcepw dacpw inpw 50
rsourcenw dacnw innw 50
vdacpn dacpn vcmn pwl(0 0 1.2u 0 1.2001u {cmstep})
vdacnn dacnn vcmn pwl(0 0 1.2u 0 1.2001u {cmstep})
rsourcepn dacpn inpn 50
rsourcenn dacnn innn 50

* WORD 32 AND BOTH MODES
vtrim5 trim5 0 pwl(0 0 50n {vdd})
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vwide wide 0 dc 0
vnarrow narrow 0 pwl(0 0 50n {vdd})

xwide inpw innw outpw outnw vcmw wide trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 docalf
xnarrow inpn innn outpn outnn vcmn narrow trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 docalf

* V2I INPUT LOAD
xloadpw outpw 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadnw outnw 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadpn outpn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadnn outnn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.save v(vcmw) v(vcmn) v(xwide.xbq1.n1p) v(xwide.xbq1.n1n) v(xwide.b1p) v(xwide.b1n) v(xwide.xbq2.n1p) v(xwide.xbq2.n1n) v(outpw) v(outnw) v(xnarrow.xbq1.n1p) v(xnarrow.xbq1.n1n) v(xnarrow.b1p) v(xnarrow.b1n) v(xnarrow.xbq2.n1p) v(xnarrow.xbq2.n1n) v(outpn) v(outnn)
.control
set num_threads=1
tran 0.1n 1.6u 0 0.1n uic

* Each node's step is read against its own final value. A node that does not move by 5 mV, or
* sits more than 300 mV from vcm, gets no ring_pct at all, because a latched node does not ring.
let ring = 0
let valid = 1

let cm = (v(xwide.xbq1.n1p) + v(xwide.xbq1.n1n)) / 2
meas tran before_wide_bq1_n1 avg cm from=1.1u to=1.2u
meas tran after_wide_bq1_n1 avg cm from=1.5u to=1.6u
meas tran high_wide_bq1_n1 max cm from=1.2u to=1.5u
meas tran low_wide_bq1_n1 min cm from=1.2u to=1.5u
meas tran vcm_wide_bq1_n1 avg v(vcmw) from=1.5u to=1.6u
let step = after_wide_bq1_n1 - before_wide_bq1_n1
let offset = abs(after_wide_bq1_n1 - vcm_wide_bq1_n1)
if abs(step) < 0.005 or offset > 0.3
  let valid = 0
  echo wide_bq1_n1 latched or not moving
else
  if step > 0
    let over = 100 * (high_wide_bq1_n1 - after_wide_bq1_n1) / step
  else
    let over = 100 * (low_wide_bq1_n1 - after_wide_bq1_n1) / step
  end
  if over < 0
    let over = 0
  end
  echo ring_wide_bq1_n1_pct = $&over
  if over > ring
    let ring = over
  end
end

let cm = (v(xwide.b1p) + v(xwide.b1n)) / 2
meas tran before_wide_bq1_n2 avg cm from=1.1u to=1.2u
meas tran after_wide_bq1_n2 avg cm from=1.5u to=1.6u
meas tran high_wide_bq1_n2 max cm from=1.2u to=1.5u
meas tran low_wide_bq1_n2 min cm from=1.2u to=1.5u
meas tran vcm_wide_bq1_n2 avg v(vcmw) from=1.5u to=1.6u
let step = after_wide_bq1_n2 - before_wide_bq1_n2
let offset = abs(after_wide_bq1_n2 - vcm_wide_bq1_n2)
if abs(step) < 0.005 or offset > 0.3
  let valid = 0
  echo wide_bq1_n2 latched or not moving
else
  if step > 0
    let over = 100 * (high_wide_bq1_n2 - after_wide_bq1_n2) / step
  else
    let over = 100 * (low_wide_bq1_n2 - after_wide_bq1_n2) / step
  end
  if over < 0
    let over = 0
  end
  echo ring_wide_bq1_n2_pct = $&over
  if over > ring
    let ring = over
  end
end

let cm = (v(xwide.xbq2.n1p) + v(xwide.xbq2.n1n)) / 2
meas tran before_wide_bq2_n1 avg cm from=1.1u to=1.2u
meas tran after_wide_bq2_n1 avg cm from=1.5u to=1.6u
meas tran high_wide_bq2_n1 max cm from=1.2u to=1.5u
meas tran low_wide_bq2_n1 min cm from=1.2u to=1.5u
meas tran vcm_wide_bq2_n1 avg v(vcmw) from=1.5u to=1.6u
let step = after_wide_bq2_n1 - before_wide_bq2_n1
let offset = abs(after_wide_bq2_n1 - vcm_wide_bq2_n1)
if abs(step) < 0.005 or offset > 0.3
  let valid = 0
  echo wide_bq2_n1 latched or not moving
else
  if step > 0
    let over = 100 * (high_wide_bq2_n1 - after_wide_bq2_n1) / step
  else
    let over = 100 * (low_wide_bq2_n1 - after_wide_bq2_n1) / step
  end
  if over < 0
    let over = 0
  end
  echo ring_wide_bq2_n1_pct = $&over
  if over > ring
    let ring = over
  end
end

let cm = (v(outpw) + v(outnw)) / 2
meas tran before_wide_bq2_n2 avg cm from=1.1u to=1.2u
meas tran after_wide_bq2_n2 avg cm from=1.5u to=1.6u
meas tran high_wide_bq2_n2 max cm from=1.2u to=1.5u
meas tran low_wide_bq2_n2 min cm from=1.2u to=1.5u
meas tran vcm_wide_bq2_n2 avg v(vcmw) from=1.5u to=1.6u
let step = after_wide_bq2_n2 - before_wide_bq2_n2
let offset = abs(after_wide_bq2_n2 - vcm_wide_bq2_n2)
if abs(step) < 0.005 or offset > 0.3
  let valid = 0
  echo wide_bq2_n2 latched or not moving
else
  if step > 0
    let over = 100 * (high_wide_bq2_n2 - after_wide_bq2_n2) / step
  else
    let over = 100 * (low_wide_bq2_n2 - after_wide_bq2_n2) / step
  end
  if over < 0
    let over = 0
  end
  echo ring_wide_bq2_n2_pct = $&over
  if over > ring
    let ring = over
  end
end

let cm = (v(xnarrow.xbq1.n1p) + v(xnarrow.xbq1.n1n)) / 2
meas tran before_narrow_bq1_n1 avg cm from=1.1u to=1.2u
meas tran after_narrow_bq1_n1 avg cm from=1.5u to=1.6u
meas tran high_narrow_bq1_n1 max cm from=1.2u to=1.5u
meas tran low_narrow_bq1_n1 min cm from=1.2u to=1.5u
meas tran vcm_narrow_bq1_n1 avg v(vcmn) from=1.5u to=1.6u
let step = after_narrow_bq1_n1 - before_narrow_bq1_n1
let offset = abs(after_narrow_bq1_n1 - vcm_narrow_bq1_n1)
if abs(step) < 0.005 or offset > 0.3
  let valid = 0
  echo narrow_bq1_n1 latched or not moving
else
  if step > 0
    let over = 100 * (high_narrow_bq1_n1 - after_narrow_bq1_n1) / step
  else
    let over = 100 * (low_narrow_bq1_n1 - after_narrow_bq1_n1) / step
  end
  if over < 0
    let over = 0
  end
  echo ring_narrow_bq1_n1_pct = $&over
  if over > ring
    let ring = over
  end
end

let cm = (v(xnarrow.b1p) + v(xnarrow.b1n)) / 2
meas tran before_narrow_bq1_n2 avg cm from=1.1u to=1.2u
meas tran after_narrow_bq1_n2 avg cm from=1.5u to=1.6u
meas tran high_narrow_bq1_n2 max cm from=1.2u to=1.5u
meas tran low_narrow_bq1_n2 min cm from=1.2u to=1.5u
meas tran vcm_narrow_bq1_n2 avg v(vcmn) from=1.5u to=1.6u
let step = after_narrow_bq1_n2 - before_narrow_bq1_n2
let offset = abs(after_narrow_bq1_n2 - vcm_narrow_bq1_n2)
if abs(step) < 0.005 or offset > 0.3
  let valid = 0
  echo narrow_bq1_n2 latched or not moving
else
  if step > 0
    let over = 100 * (high_narrow_bq1_n2 - after_narrow_bq1_n2) / step
  else
    let over = 100 * (low_narrow_bq1_n2 - after_narrow_bq1_n2) / step
  end
  if over < 0
    let over = 0
  end
  echo ring_narrow_bq1_n2_pct = $&over
  if over > ring
    let ring = over
  end
end

let cm = (v(xnarrow.xbq2.n1p) + v(xnarrow.xbq2.n1n)) / 2
meas tran before_narrow_bq2_n1 avg cm from=1.1u to=1.2u
meas tran after_narrow_bq2_n1 avg cm from=1.5u to=1.6u
meas tran high_narrow_bq2_n1 max cm from=1.2u to=1.5u
meas tran low_narrow_bq2_n1 min cm from=1.2u to=1.5u
meas tran vcm_narrow_bq2_n1 avg v(vcmn) from=1.5u to=1.6u
let step = after_narrow_bq2_n1 - before_narrow_bq2_n1
let offset = abs(after_narrow_bq2_n1 - vcm_narrow_bq2_n1)
if abs(step) < 0.005 or offset > 0.3
  let valid = 0
  echo narrow_bq2_n1 latched or not moving
else
  if step > 0
    let over = 100 * (high_narrow_bq2_n1 - after_narrow_bq2_n1) / step
  else
    let over = 100 * (low_narrow_bq2_n1 - after_narrow_bq2_n1) / step
  end
  if over < 0
    let over = 0
  end
  echo ring_narrow_bq2_n1_pct = $&over
  if over > ring
    let ring = over
  end
end

let cm = (v(outpn) + v(outnn)) / 2
meas tran before_narrow_bq2_n2 avg cm from=1.1u to=1.2u
meas tran after_narrow_bq2_n2 avg cm from=1.5u to=1.6u
meas tran high_narrow_bq2_n2 max cm from=1.2u to=1.5u
meas tran low_narrow_bq2_n2 min cm from=1.2u to=1.5u
meas tran vcm_narrow_bq2_n2 avg v(vcmn) from=1.5u to=1.6u
let step = after_narrow_bq2_n2 - before_narrow_bq2_n2
let offset = abs(after_narrow_bq2_n2 - vcm_narrow_bq2_n2)
if abs(step) < 0.005 or offset > 0.3
  let valid = 0
  echo narrow_bq2_n2 latched or not moving
else
  if step > 0
    let over = 100 * (high_narrow_bq2_n2 - after_narrow_bq2_n2) / step
  else
    let over = 100 * (low_narrow_bq2_n2 - after_narrow_bq2_n2) / step
  end
  if over < 0
    let over = 0
  end
  echo ring_narrow_bq2_n2_pct = $&over
  if over > ring
    let ring = over
  end
end

if valid > 0
  echo ring_pct = $&ring
end
.endc

.end
