* pirbb_cmfb block testbench

* corner, typical unless edited
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vcm_ref=0.65 iref=10e-6

.include ../../cells/pirbb_cmfb.spice
.options method=gear reltol=1e-4

* supplies and bias
vsup vdd 0 {vdd}
vdut vddc 0 {vdd}
vcm vcm 0 {vcm_ref}
iib vddc ib_cm {iref}

* outputs: differential ramp to 0.3 V per side, then common-mode steps of 50 mV
voutp outp 0 dc {vcm_ref} ac 1 pwl(0 {vcm_ref} 1u {vcm_ref} 1.5u {vcm_ref+0.3} 3u {vcm_ref+0.3} 3.5u {vcm_ref}
+ 4.5u {vcm_ref} 4.51u {vcm_ref+0.05} 6u {vcm_ref+0.05} 6.01u {vcm_ref} 7.5u {vcm_ref} 7.51u {vcm_ref-0.05})
voutn outn 0 dc {vcm_ref} ac 1 pwl(0 {vcm_ref} 1u {vcm_ref} 1.5u {vcm_ref-0.3} 3u {vcm_ref-0.3} 3.5u {vcm_ref}
+ 4.5u {vcm_ref} 4.51u {vcm_ref+0.05} 6u {vcm_ref+0.05} 6.01u {vcm_ref} 7.5u {vcm_ref} 7.51u {vcm_ref-0.05})

xdut vddc 0 outp outn vcm vcmfb ib_cm pirbb_cmfb

* stand-in stage-1 CMFB loads, drains held at vdd - 0.45 V
xl1 dl1 vcmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5
xl2 dl2 vcmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5
vdl1 dl1 0 {vdd-0.45}
vdl2 dl2 0 {vdd-0.45}

.control
set num_threads=1
save i(vdl1) i(vdut) v(vcmfb) v(ib_cm) v(xdut.sense) v(xdut.srcp) v(xdut.srcn) v(xdut.dref)
+ @n.xdut.xm1.nsg13_lv_nmos[vdss] @n.xdut.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xm5p.nsg13_lv_nmos[vdss] @n.xdut.xm5n.nsg13_lv_nmos[vdss]
+ @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm3.nsg13_lv_pmos[gm]

* small signal from the output common mode
echo "running ac from the output common mode"
ac dec 50 1k 10g
let hs = mag(v(xdut.sense))
let lags = -180/pi*ph(v(xdut.sense))
let hv = mag(v(vcmfb)/v(xdut.sense))

* gain to one load current, positive for the right loop sign
let gcm = real(i(vdl1))

* sense node -3 dB point, 10 GHz when it never falls that far
let fsense = 10e9
let k = 0
let n = length(hs)
while k < n
  if hs[k] < 0.7071*hs[0]
    let fsense = real(frequency[k])
    break
  end
  let k = k + 1
end

* vcmfb pole against the sense node
let fpole = 10e9
let k = 0
while k < n
  if hv[k] < 0.7071*hv[0]
    let fpole = real(frequency[k])
    break
  end
  let k = k + 1
end

* ac figures
let gcm_ms = gcm[0]*1e3
let gm_diode_ms = real(@n.xdut.xm3.nsg13_lv_pmos[gm][0])*1e3
let vcmfb_pole_mhz = fpole/1e6
let vcmfb_cap_ff = gm_diode_ms*1e-3/(2*pi*fpole)*1e15
let sense_bw_mhz = fsense/1e6
let sense_min_gain = vecmin(hs)
let sense_max_lag_deg = vecmax(lags)

* frequency of the largest sense lag
let k = 0
while k < n
  if lags[k] >= sense_max_lag_deg
    let sense_lag_mhz = real(frequency[k])/1e6
    break
  end
  let k = k + 1
end
print gcm_ms gm_diode_ms vcmfb_pole_mhz vcmfb_cap_ff
print sense_bw_mhz sense_min_gain sense_max_lag_deg sense_lag_mhz


* large signal
echo "running transient: balance, differential swing, common-mode steps"
tran 5n 9u

* balance point
meas tran iload_bal find i(vdl1) at=0.9u
meas tran idd_bal find i(vdut) at=0.9u
meas tran vcmfb_bal find v(vcmfb) at=0.9u
meas tran vibcm_bal find v(ib_cm) at=0.9u
meas tran vs1 find v(xdut.srcp) at=0.9u
meas tran vs2 find v(xdut.srcn) at=0.9u
meas tran vd2 find v(xdut.dref) at=0.9u
meas tran vdss1 find @n.xdut.xm1.nsg13_lv_nmos[vdss] at=0.9u
meas tran vdss2 find @n.xdut.xm2.nsg13_lv_nmos[vdss] at=0.9u
meas tran vdss5p find @n.xdut.xm5p.nsg13_lv_nmos[vdss] at=0.9u
meas tran vdss5n find @n.xdut.xm5n.nsg13_lv_nmos[vdss] at=0.9u
meas tran gm1 find @n.xdut.xm1.nsg13_lv_nmos[gm] at=0.9u

* swing and steps
meas tran iload_diff find i(vdl1) at=2.9u
meas tran iload_back find i(vdl1) at=4.4u
meas tran iload_up find i(vdl1) at=5.9u
meas tran iload_down find i(vdl1) at=8.9u

* transient figures
let iload_bal_ua = iload_bal*1e6
let block_ua = -idd_bal*1e6
let vcmfb_bal_v = vcmfb_bal
let vib_cm_v = vibcm_bal
let pair_sense_margin_mv = (vcmfb_bal-vs1-vdss1)*1e3
let pair_ref_margin_mv = (vd2-vs2-vdss2)*1e3
let tail_margin_mv = (min(vs1-vdss5p, vs2-vdss5n))*1e3
let gm_pair_ms = gm1*1e3
let gcm_step_up_ms = (iload_up-iload_bal)/0.05*1e3
let gcm_step_down_ms = (iload_bal-iload_down)/0.05*1e3
let diff_shift_pct = 100*(iload_diff-iload_bal)/iload_bal
let return_shift_pct = 100*(iload_back-iload_bal)/iload_bal
print iload_bal_ua block_ua vcmfb_bal_v vib_cm_v
print pair_sense_margin_mv pair_ref_margin_mv tail_margin_mv gm_pair_ms
print gcm_step_up_ms gcm_step_down_ms diff_shift_pct return_shift_pct
.endc

.end
