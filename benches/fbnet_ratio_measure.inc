* feedback leg over input leg at both gain settings

* hold the summing nodes at the common mode
vsump sump 0 {vcm_ref}
vsumn sumn 0 {vcm_ref}

* step every pin together from the common mode and sense its current
vcm cm 0 {vcm_ref}
vstep step 0 0
einp inp_step cm step 0 1
einn inn_step cm step 0 1
eoutp outp_step cm step 0 1
eoutn outn_step cm step 0 1
vminp inp_step inp 0
vminn inn_step inn 0
vmoutp outp_step outp 0
vmoutn outn_step outn 0

.control
set num_threads=1
foreach setting 12db 18db

  * select the gain and its design ratio
  strcmp other $setting 12db
  if $other = 0
    alterparam gsel_level=0
    set nominal = 4.064
  else
    alterparam gsel_level=1
    set nominal = 8.127
  end
  reset

  * take each leg's conductance from a symmetric 10 mV step
  dc vstep -5m 5m 10m
  let g_inp = (i(vminp)[1] - i(vminp)[0]) / 10m
  let g_inn = (i(vminn)[1] - i(vminn)[0]) / 10m
  let g_outp = (i(vmoutp)[1] - i(vmoutp)[0]) / 10m
  let g_outn = (i(vmoutn)[1] - i(vmoutn)[0]) / 10m

  * report the side farther from its nominal, or nan when a leg is open or reversed
  if g_inp < 1u or g_inn < 1u or g_outp < 1u or g_outn < 1u
    echo "ratio_$setting = nan"
  else
    let ratio_p = g_inp / g_outp
    let ratio_n = g_inn / g_outn
    let rin_p = 1 / g_inp
    let rin_n = 1 / g_inn
    let rf_p = 1 / g_outp
    let rf_n = 1 / g_outn
    echo "rin_p_$setting = $&rin_p"
    echo "rin_n_$setting = $&rin_n"
    echo "rf_p_$setting = $&rf_p"
    echo "rf_n_$setting = $&rf_n"
    echo "ratio_p_$setting = $&ratio_p"
    echo "ratio_n_$setting = $&ratio_n"
    if abs(ratio_p - $nominal) > abs(ratio_n - $nominal)
      echo "ratio_$setting = $&ratio_p"
    else
      echo "ratio_$setting = $&ratio_n"
    end
  end
end
.endc
