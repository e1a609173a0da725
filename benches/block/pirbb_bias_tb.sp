* pirbb_bias block testbench

.control
set num_threads=1
set noinit

foreach corner tt ss_cold ss_hot ff_cold ff_hot_low

  * pick the corner
  strcmp other $corner tt
  if $other = 0
    set mos = mos_tt
    set rc = typ
    set vsup = 1.2
    set temp = 27
  end
  strcmp other $corner ss_cold
  if $other = 0
    set mos = mos_ss
    set rc = wcs
    set vsup = 1.08
    set temp = -40
  end
  strcmp other $corner ss_hot
  if $other = 0
    set mos = mos_ss
    set rc = wcs
    set vsup = 1.08
    set temp = 85
  end
  strcmp other $corner ff_cold
  if $other = 0
    set mos = mos_ff
    set rc = bcs
    set vsup = 1.32
    set temp = -40
  end
  strcmp other $corner ff_hot_low
  if $other = 0
    set mos = mos_ff
    set rc = bcs
    set vsup = 1.08
    set temp = 85
  end
  echo
  echo "corner $corner ($mos, res_$rc, cap_$rc, vdd $vsup V, $temp C)"

  * write the model section
  echo .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $mos > corner.inc
  echo .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_$rc >> corner.inc
  echo .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_$rc >> corner.inc

  * build the bench
  circbyline * pirbb_bias bench $corner
  circbyline .include corner.inc
  circbyline .include ../../cells/pirbb_bias.spice
  circbyline .options method=gear reltol=1e-4
  circbyline .temp $temp
  circbyline vdd vdd 0 pwl 0 0 1u $vsup
  circbyline vsup vdd vddc 0
  circbyline iref vdd iref 10u
  circbyline xdut vddc 0 iref od1 od2 od3 od4 pirbb_bias
  circbyline vm1 od1 nd1 0
  circbyline vm2 od2 nd2 0
  circbyline vm3 od3 nd3 0
  circbyline vm4 od4 nd4 0
  circbyline xmd1 nd1 nd1 0 0 sg13_lv_nmos w=2u l=1u
  circbyline xmd2 nd2 nd2 0 0 sg13_lv_nmos w=2u l=1u
  circbyline xmd3 nd3 nd3 0 0 sg13_lv_nmos w=2u l=1u
  circbyline xmd4 nd4 nd4 0 0 sg13_lv_nmos w=2u l=1u
  circbyline vdds vdds 0 $vsup
  circbyline irefs vdds irefs 10u
  circbyline xsw vdds 0 irefs os1 os2 os3 os4 pirbb_bias
  circbyline vs1 os1 vout 0
  circbyline vs2 os2 vout 0
  circbyline vs3 os3 vout 0
  circbyline vs4 os4 vout 0
  circbyline vout vout 0 0.5
  circbyline .end

  * ramp the supply into diode loads
  save i(vm1) i(vm2) i(vm3) i(vm4) i(vsup) nd1 nd2 nd3 nd4
  tran 10n 10u
  echo "start-up, diode loads (settled at 10 us, rise is the time to 9.8 uA)"
  echo "output   current_ua  error_pct  diode_v  rise_us"
  foreach leg 1 2 3 4
    meas tran ileg find i(vm$leg) at=10u
    meas tran vleg find v(nd$leg) at=10u
    meas tran trise when i(vm$leg)=9.8u rise=1
    let ileg_ua = ileg*1e6
    let err_pct = 100*(ileg/10u - 1)
    let trise_us = trise*1e6
    echo "ib_$leg     $&ileg_ua  $&err_pct  $&vleg  $&trise_us"
    unlet ileg vleg trise
  end
  meas tran isup find i(vsup) at=10u
  let isup_ua = isup*1e6
  echo "supply current without iref: $&isup_ua uA"

  * sweep the outputs together
  save i(vs1) i(vs2) i(vs3) i(vs4)
  save @n.xsw.xmp3.nsg13_lv_pmos[vds] @n.xsw.xmp3.nsg13_lv_pmos[vdss]
  save @n.xsw.xmp4.nsg13_lv_pmos[vds] @n.xsw.xmp4.nsg13_lv_pmos[vdss]
  save @n.xsw.xmp5.nsg13_lv_pmos[vds] @n.xsw.xmp5.nsg13_lv_pmos[vdss]
  save @n.xsw.xmp6.nsg13_lv_pmos[vds] @n.xsw.xmp6.nsg13_lv_pmos[vdss]
  save @n.xsw.xmp7.nsg13_lv_pmos[vds] @n.xsw.xmp7.nsg13_lv_pmos[vdss]
  save @n.xsw.xmp8.nsg13_lv_pmos[vds] @n.xsw.xmp8.nsg13_lv_pmos[vdss]
  save @n.xsw.xmp9.nsg13_lv_pmos[vds] @n.xsw.xmp9.nsg13_lv_pmos[vdss]
  save @n.xsw.xmp10.nsg13_lv_pmos[vds] @n.xsw.xmp10.nsg13_lv_pmos[vdss]
  dc vout 0.2 $vsup 5m
  let vhigh = $vsup - 0.35

  * take the saturation margins
  let mbot1 = @n.xsw.xmp3.nsg13_lv_pmos[vds] - @n.xsw.xmp3.nsg13_lv_pmos[vdss]
  let mcas1 = @n.xsw.xmp4.nsg13_lv_pmos[vds] - @n.xsw.xmp4.nsg13_lv_pmos[vdss]
  let mbot2 = @n.xsw.xmp5.nsg13_lv_pmos[vds] - @n.xsw.xmp5.nsg13_lv_pmos[vdss]
  let mcas2 = @n.xsw.xmp6.nsg13_lv_pmos[vds] - @n.xsw.xmp6.nsg13_lv_pmos[vdss]
  let mbot3 = @n.xsw.xmp7.nsg13_lv_pmos[vds] - @n.xsw.xmp7.nsg13_lv_pmos[vdss]
  let mcas3 = @n.xsw.xmp8.nsg13_lv_pmos[vds] - @n.xsw.xmp8.nsg13_lv_pmos[vdss]
  let mbot4 = @n.xsw.xmp9.nsg13_lv_pmos[vds] - @n.xsw.xmp9.nsg13_lv_pmos[vdss]
  let mcas4 = @n.xsw.xmp10.nsg13_lv_pmos[vds] - @n.xsw.xmp10.nsg13_lv_pmos[vdss]

  echo "compliance, worst error from 0.25 V to 0.7 V and to $&vhigh V, margin vds - vdss at $&vhigh V,"
  echo "limit is the output voltage where the current has fallen 2 percent below its value at 0.5 V"
  echo "output   error_pct  error_wide_pct  bottom_mv  cascode_mv  limit_v"
  foreach leg 1 2 3 4
    let iout = i(vs$leg)
    meas dc ilow min iout from=0.25 to=0.7
    meas dc ihigh max iout from=0.25 to=0.7
    meas dc ilow_wide min iout from=0.25 to=$&vhigh
    meas dc ihigh_wide max iout from=0.25 to=$&vhigh
    meas dc mbot find mbot$leg at=$&vhigh
    meas dc mcas find mcas$leg at=$&vhigh
    meas dc imid find iout at=0.5
    let ilimit = 0.98*imid
    meas dc vlimit when iout=$&ilimit cross=last
    let err_pct = 100*max(abs(ilow/10u - 1), abs(ihigh/10u - 1))
    let err_wide_pct = 100*max(abs(ilow_wide/10u - 1), abs(ihigh_wide/10u - 1))
    let mbot_mv = mbot*1e3
    let mcas_mv = mcas*1e3
    echo "ib_$leg     $&err_pct  $&err_wide_pct  $&mbot_mv  $&mcas_mv  $&vlimit"
    unlet ilow ihigh ilow_wide ihigh_wide mbot mcas imid vlimit
  end

  destroy all
  remcirc
end
.endc

.end
