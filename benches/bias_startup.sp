PUDL bias start-up on a 10 us supply ramp
* ============================================================================
* bias_startup.sp  Bias generator start-up on a 10 us supply ramp
* ============================================================================

* supply ramp from 1 us
Vsup  sup  0    PWL(0 0 1u 0 11u {vdd})
Vidd  sup  sx   0
Rsup  sx   vdd  1

Xbias vdd 0 ib_ea ib_buf ib_div pudl_bias

* next-stage input diodes with series ammeters
* amplifier XMPB, buffer XMPB and divider XMPD, each as drawn in its block
Vea   lea  ib_ea  0
Vbuf  lbuf ib_buf 0
Vdiv  ldiv ib_div 0
XLea  lea  lea  vdd vdd sg13_hv_pmos w=4u  l=4u ng=2 ad=1.6p as=1.6p pd=9.6u  ps=9.6u
XLbuf lbuf lbuf vdd vdd sg13_hv_pmos w=4u  l=1u ng=1 ad=1.6p as=1.6p pd=9.6u  ps=9.6u
XLdiv ldiv ldiv vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ad=4p   as=4p   pd=21.6u ps=21.6u

* wire loads of the bias lines, as in pudl_open
XWea  ib_ea  0  cparasitic c=30f
XWbuf ib_buf 0  cparasitic c=30f
XWdiv ib_div 0  cparasitic c=30f

.save i(Vidd) i(Vea) i(Vbuf) i(Vdiv)

.control
tran 10n 60u 0 20n

* final values over the last 5 us
* Comparisons use lt and gt because the control language reads < and > as
* file redirection. A failed meas leaves its zero, which fails the start check.
let ea_end  = 0
let buf_end = 0
let div_end = 0
let sup_end = 0
meas tran ea_end  avg i(Vea)  from=55u to=60u
meas tran buf_end avg i(Vbuf) from=55u to=60u
meas tran div_end avg i(Vdiv) from=55u to=60u
meas tran sup_end avg i(Vidd) from=55u to=60u
if (ea_end lt 0.1u) or (buf_end lt 0.1u) or (div_end lt 0.1u)
  echo "error: an output never started"
  quit 1
end

* last time outside the 10% band
let ramp_start = 1u
let out_ea  = abs(i(Vea)  - ea_end)  gt 0.1*ea_end
let out_buf = abs(i(Vbuf) - buf_end) gt 0.1*buf_end
let out_div = abs(i(Vdiv) - div_end) gt 0.1*div_end
let last_out = vecmax(time*(out_ea or out_buf or out_div))
if last_out gt 55u
  echo "error: bias current not settled within the run"
  quit 1
end

let settle_us = (last_out - ramp_start)*1e6
let ib_ea_ua  = ea_end*1e6
let ib_buf_ua = buf_end*1e6
let ib_div_ua = div_end*1e6
let iq_ua     = (sup_end - ea_end - buf_end - div_end)*1e6
echo "settle_us = $&settle_us"
echo "ib_ea_ua = $&ib_ea_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "iq_ua = $&iq_ua"
quit 0
.endc

.end
