HOORF model: L-section elements and storage capacitance

* ============================================================================
* elements.sp   Small-signal values of the match and the storage
* ============================================================================

.include circuits/storage.spice
.include benches/antenna.inc

.param cs_w = 18.5u
.param cs_l = 18.5u

* ----------------------------------------------------------------------------
* Series capacitor, shunt inductor and storage
* ----------------------------------------------------------------------------
XCs      cs     0      cap_cmim  w={cs_w}  l={cs_l}
Vcs      cs     0      dc 0  ac 1

Xant     antp   antn   rfp    rfn    env    antenna
Venv     env    0      0
Vshunt   rfp    rfn    dc 0  ac 1

Xstore   top    0      storage
Vtop     top    0      dc 0  ac 1

.control
ac lin 1 915e6 915e6
let cs = -imag(i(vcs))/(2*pi*915e6)
let yshunt_re = real(-i(vshunt))
let yshunt_im = imag(-i(vshunt))
echo "series_f = $&cs"
echo "shunt_re = $&yshunt_re"
echo "shunt_im = $&yshunt_im"

* Storage capacitance over the node's range, at 10 kHz
foreach bias 0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.7
  alter vtop dc = $bias
  ac lin 1 10e3 10e3
  let cstore = -imag(i(vtop))/(2*pi*10e3)
  echo "storage $bias $&cstore"
end
.endc

.end
