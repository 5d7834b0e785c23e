HOORF PMU thresholds, slow VSTORE ramp with the sensor load

.include circuits/reference.spice
.include circuits/divider.spice
.include circuits/comparator.spice
.include circuits/load_switch.spice
.include circuits/pmu.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Power-up to 1.15 V, settle 5 ms for ready, then 50 mV/ms up to 1.40 V and
* down to 1.00 V. At ten times this rate both thresholds move out by 6 to
* 10 mV, which is the comparator's delay.
* VSTORE is driven directly, because a source resistance on this node makes
* the transient stop with 'timestep too small' at random switching events.
* The sensor is 1 Mohm with an estimated 10 pF across it. A bare 1 Mohm on
* vload stops the transient the same way.
.param rate  = 50
.param vstart = 1.15  vtop = 1.40  vbottom = 1.00
.param tsettle = 5m
.param trise = {tsettle + (vtop - vstart)/rate}
.param tfall = {trise + (vtop - vbottom)/rate}

Vstore   vstore  0  pwl(0 0 100u {vstart} {tsettle} {vstart} {trise} {vtop} {tfall} {vbottom})
* Vpace only places a breakpoint every 0.5 us through the first 400 us.
* Longer steps across the start-up of the bias core stop the transient
* with 'timestep too small'.
Vpace    pace    0  pwl(
+ 0u 0 0.5u 0 1u 0 1.5u 0 2u 0 2.5u 0 3u 0 3.5u 0 4u 0 4.5u 0
+ 5u 0 5.5u 0 6u 0 6.5u 0 7u 0 7.5u 0 8u 0 8.5u 0 9u 0 9.5u 0
+ 10u 0 10.5u 0 11u 0 11.5u 0 12u 0 12.5u 0 13u 0 13.5u 0 14u 0 14.5u 0
+ 15u 0 15.5u 0 16u 0 16.5u 0 17u 0 17.5u 0 18u 0 18.5u 0 19u 0 19.5u 0
+ 20u 0 20.5u 0 21u 0 21.5u 0 22u 0 22.5u 0 23u 0 23.5u 0 24u 0 24.5u 0
+ 25u 0 25.5u 0 26u 0 26.5u 0 27u 0 27.5u 0 28u 0 28.5u 0 29u 0 29.5u 0
+ 30u 0 30.5u 0 31u 0 31.5u 0 32u 0 32.5u 0 33u 0 33.5u 0 34u 0 34.5u 0
+ 35u 0 35.5u 0 36u 0 36.5u 0 37u 0 37.5u 0 38u 0 38.5u 0 39u 0 39.5u 0
+ 40u 0 40.5u 0 41u 0 41.5u 0 42u 0 42.5u 0 43u 0 43.5u 0 44u 0 44.5u 0
+ 45u 0 45.5u 0 46u 0 46.5u 0 47u 0 47.5u 0 48u 0 48.5u 0 49u 0 49.5u 0
+ 50u 0 50.5u 0 51u 0 51.5u 0 52u 0 52.5u 0 53u 0 53.5u 0 54u 0 54.5u 0
+ 55u 0 55.5u 0 56u 0 56.5u 0 57u 0 57.5u 0 58u 0 58.5u 0 59u 0 59.5u 0
+ 60u 0 60.5u 0 61u 0 61.5u 0 62u 0 62.5u 0 63u 0 63.5u 0 64u 0 64.5u 0
+ 65u 0 65.5u 0 66u 0 66.5u 0 67u 0 67.5u 0 68u 0 68.5u 0 69u 0 69.5u 0
+ 70u 0 70.5u 0 71u 0 71.5u 0 72u 0 72.5u 0 73u 0 73.5u 0 74u 0 74.5u 0
+ 75u 0 75.5u 0 76u 0 76.5u 0 77u 0 77.5u 0 78u 0 78.5u 0 79u 0 79.5u 0
+ 80u 0 80.5u 0 81u 0 81.5u 0 82u 0 82.5u 0 83u 0 83.5u 0 84u 0 84.5u 0
+ 85u 0 85.5u 0 86u 0 86.5u 0 87u 0 87.5u 0 88u 0 88.5u 0 89u 0 89.5u 0
+ 90u 0 90.5u 0 91u 0 91.5u 0 92u 0 92.5u 0 93u 0 93.5u 0 94u 0 94.5u 0
+ 95u 0 95.5u 0 96u 0 96.5u 0 97u 0 97.5u 0 98u 0 98.5u 0 99u 0 99.5u 0
+ 100u 0 100.5u 0 101u 0 101.5u 0 102u 0 102.5u 0 103u 0 103.5u 0 104u 0 104.5u 0
+ 105u 0 105.5u 0 106u 0 106.5u 0 107u 0 107.5u 0 108u 0 108.5u 0 109u 0 109.5u 0
+ 110u 0 110.5u 0 111u 0 111.5u 0 112u 0 112.5u 0 113u 0 113.5u 0 114u 0 114.5u 0
+ 115u 0 115.5u 0 116u 0 116.5u 0 117u 0 117.5u 0 118u 0 118.5u 0 119u 0 119.5u 0
+ 120u 0 120.5u 0 121u 0 121.5u 0 122u 0 122.5u 0 123u 0 123.5u 0 124u 0 124.5u 0
+ 125u 0 125.5u 0 126u 0 126.5u 0 127u 0 127.5u 0 128u 0 128.5u 0 129u 0 129.5u 0
+ 130u 0 130.5u 0 131u 0 131.5u 0 132u 0 132.5u 0 133u 0 133.5u 0 134u 0 134.5u 0
+ 135u 0 135.5u 0 136u 0 136.5u 0 137u 0 137.5u 0 138u 0 138.5u 0 139u 0 139.5u 0
+ 140u 0 140.5u 0 141u 0 141.5u 0 142u 0 142.5u 0 143u 0 143.5u 0 144u 0 144.5u 0
+ 145u 0 145.5u 0 146u 0 146.5u 0 147u 0 147.5u 0 148u 0 148.5u 0 149u 0 149.5u 0
+ 150u 0 150.5u 0 151u 0 151.5u 0 152u 0 152.5u 0 153u 0 153.5u 0 154u 0 154.5u 0
+ 155u 0 155.5u 0 156u 0 156.5u 0 157u 0 157.5u 0 158u 0 158.5u 0 159u 0 159.5u 0
+ 160u 0 160.5u 0 161u 0 161.5u 0 162u 0 162.5u 0 163u 0 163.5u 0 164u 0 164.5u 0
+ 165u 0 165.5u 0 166u 0 166.5u 0 167u 0 167.5u 0 168u 0 168.5u 0 169u 0 169.5u 0
+ 170u 0 170.5u 0 171u 0 171.5u 0 172u 0 172.5u 0 173u 0 173.5u 0 174u 0 174.5u 0
+ 175u 0 175.5u 0 176u 0 176.5u 0 177u 0 177.5u 0 178u 0 178.5u 0 179u 0 179.5u 0
+ 180u 0 180.5u 0 181u 0 181.5u 0 182u 0 182.5u 0 183u 0 183.5u 0 184u 0 184.5u 0
+ 185u 0 185.5u 0 186u 0 186.5u 0 187u 0 187.5u 0 188u 0 188.5u 0 189u 0 189.5u 0
+ 190u 0 190.5u 0 191u 0 191.5u 0 192u 0 192.5u 0 193u 0 193.5u 0 194u 0 194.5u 0
+ 195u 0 195.5u 0 196u 0 196.5u 0 197u 0 197.5u 0 198u 0 198.5u 0 199u 0 199.5u 0
+ 200u 0 200.5u 0 201u 0 201.5u 0 202u 0 202.5u 0 203u 0 203.5u 0 204u 0 204.5u 0
+ 205u 0 205.5u 0 206u 0 206.5u 0 207u 0 207.5u 0 208u 0 208.5u 0 209u 0 209.5u 0
+ 210u 0 210.5u 0 211u 0 211.5u 0 212u 0 212.5u 0 213u 0 213.5u 0 214u 0 214.5u 0
+ 215u 0 215.5u 0 216u 0 216.5u 0 217u 0 217.5u 0 218u 0 218.5u 0 219u 0 219.5u 0
+ 220u 0 220.5u 0 221u 0 221.5u 0 222u 0 222.5u 0 223u 0 223.5u 0 224u 0 224.5u 0
+ 225u 0 225.5u 0 226u 0 226.5u 0 227u 0 227.5u 0 228u 0 228.5u 0 229u 0 229.5u 0
+ 230u 0 230.5u 0 231u 0 231.5u 0 232u 0 232.5u 0 233u 0 233.5u 0 234u 0 234.5u 0
+ 235u 0 235.5u 0 236u 0 236.5u 0 237u 0 237.5u 0 238u 0 238.5u 0 239u 0 239.5u 0
+ 240u 0 240.5u 0 241u 0 241.5u 0 242u 0 242.5u 0 243u 0 243.5u 0 244u 0 244.5u 0
+ 245u 0 245.5u 0 246u 0 246.5u 0 247u 0 247.5u 0 248u 0 248.5u 0 249u 0 249.5u 0
+ 250u 0 250.5u 0 251u 0 251.5u 0 252u 0 252.5u 0 253u 0 253.5u 0 254u 0 254.5u 0
+ 255u 0 255.5u 0 256u 0 256.5u 0 257u 0 257.5u 0 258u 0 258.5u 0 259u 0 259.5u 0
+ 260u 0 260.5u 0 261u 0 261.5u 0 262u 0 262.5u 0 263u 0 263.5u 0 264u 0 264.5u 0
+ 265u 0 265.5u 0 266u 0 266.5u 0 267u 0 267.5u 0 268u 0 268.5u 0 269u 0 269.5u 0
+ 270u 0 270.5u 0 271u 0 271.5u 0 272u 0 272.5u 0 273u 0 273.5u 0 274u 0 274.5u 0
+ 275u 0 275.5u 0 276u 0 276.5u 0 277u 0 277.5u 0 278u 0 278.5u 0 279u 0 279.5u 0
+ 280u 0 280.5u 0 281u 0 281.5u 0 282u 0 282.5u 0 283u 0 283.5u 0 284u 0 284.5u 0
+ 285u 0 285.5u 0 286u 0 286.5u 0 287u 0 287.5u 0 288u 0 288.5u 0 289u 0 289.5u 0
+ 290u 0 290.5u 0 291u 0 291.5u 0 292u 0 292.5u 0 293u 0 293.5u 0 294u 0 294.5u 0
+ 295u 0 295.5u 0 296u 0 296.5u 0 297u 0 297.5u 0 298u 0 298.5u 0 299u 0 299.5u 0
+ 300u 0 300.5u 0 301u 0 301.5u 0 302u 0 302.5u 0 303u 0 303.5u 0 304u 0 304.5u 0
+ 305u 0 305.5u 0 306u 0 306.5u 0 307u 0 307.5u 0 308u 0 308.5u 0 309u 0 309.5u 0
+ 310u 0 310.5u 0 311u 0 311.5u 0 312u 0 312.5u 0 313u 0 313.5u 0 314u 0 314.5u 0
+ 315u 0 315.5u 0 316u 0 316.5u 0 317u 0 317.5u 0 318u 0 318.5u 0 319u 0 319.5u 0
+ 320u 0 320.5u 0 321u 0 321.5u 0 322u 0 322.5u 0 323u 0 323.5u 0 324u 0 324.5u 0
+ 325u 0 325.5u 0 326u 0 326.5u 0 327u 0 327.5u 0 328u 0 328.5u 0 329u 0 329.5u 0
+ 330u 0 330.5u 0 331u 0 331.5u 0 332u 0 332.5u 0 333u 0 333.5u 0 334u 0 334.5u 0
+ 335u 0 335.5u 0 336u 0 336.5u 0 337u 0 337.5u 0 338u 0 338.5u 0 339u 0 339.5u 0
+ 340u 0 340.5u 0 341u 0 341.5u 0 342u 0 342.5u 0 343u 0 343.5u 0 344u 0 344.5u 0
+ 345u 0 345.5u 0 346u 0 346.5u 0 347u 0 347.5u 0 348u 0 348.5u 0 349u 0 349.5u 0
+ 350u 0 350.5u 0 351u 0 351.5u 0 352u 0 352.5u 0 353u 0 353.5u 0 354u 0 354.5u 0
+ 355u 0 355.5u 0 356u 0 356.5u 0 357u 0 357.5u 0 358u 0 358.5u 0 359u 0 359.5u 0
+ 360u 0 360.5u 0 361u 0 361.5u 0 362u 0 362.5u 0 363u 0 363.5u 0 364u 0 364.5u 0
+ 365u 0 365.5u 0 366u 0 366.5u 0 367u 0 367.5u 0 368u 0 368.5u 0 369u 0 369.5u 0
+ 370u 0 370.5u 0 371u 0 371.5u 0 372u 0 372.5u 0 373u 0 373.5u 0 374u 0 374.5u 0
+ 375u 0 375.5u 0 376u 0 376.5u 0 377u 0 377.5u 0 378u 0 378.5u 0 379u 0 379.5u 0
+ 380u 0 380.5u 0 381u 0 381.5u 0 382u 0 382.5u 0 383u 0 383.5u 0 384u 0 384.5u 0
+ 385u 0 385.5u 0 386u 0 386.5u 0 387u 0 387.5u 0 388u 0 388.5u 0 389u 0 389.5u 0
+ 390u 0 390.5u 0 391u 0 391.5u 0 392u 0 392.5u 0 393u 0 393.5u 0 394u 0 394.5u 0
+ 395u 0 395.5u 0 396u 0 396.5u 0 397u 0 397.5u 0 398u 0 398.5u 0 399u 0 399.5u 0
+ 400u 0)
Rpace    pace    0  1k
Rload    vload   0  1Meg
Cload    vload   0  10p
Xpmu     vstore  vload  vref  vbias  ready  0  pmu

.control
save v(vstore) v(vload) v(ready) v(xpmu.gate)
tran 2u 18m

* Thresholds are read where the switch gate crosses half of VSTORE, which
* keeps the sensor's own 10 us time constant out of them.
let ready_level = -1
let load_on = -1
let load_off = -1
let load_full = -1
let gate_level = v(xpmu.gate) - 0.5*v(vstore)
meas tran ready_level find v(ready) at=4.9m
meas tran load_on find v(vstore) when gate_level=0 fall=1
meas tran load_off find v(vstore) when gate_level=0 rise=1 td=5m
meas tran load_full max v(vload)

* Print only after a clean power-up with a full on and off transition
if (ready_level > 1.0) & (load_on > 0) & (load_off > 0) & (load_full > 1.1)
  let upper_v = load_on
  let lower_v = load_off
  let hysteresis_mv = (upper_v - lower_v)*1000
  echo "upper_v = $&upper_v"
  echo "lower_v = $&lower_v"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc

.end
