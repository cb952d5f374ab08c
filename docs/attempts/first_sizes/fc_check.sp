* First-sizes check of gmc_integrator: unity feedback (IN and OUT one net),
* fixed n-well at 1.0 V, AC current into OUT. Prints fc and the headroom in
* Ut at each span. CORNER and TEMP are set by fc_check.sh with sed.
.lib "PDKLIB" CORNER
.include "NETLIST"
.temp TEMP
.param span=1.0
VP vp 0 dc {span}
VN vn 0 dc 0
VNW vnw 0 dc 1.0
X1 out out vp vn vnw 0 gmc_integrator
IAC 0 out dc 0 ac 1
.control
set num_threads=1
let ut = 1.380649e-23*(TEMP+273.15)/1.602176634e-19
foreach s 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam span = $s
  reset
  op
  let vo = v(out)
  let hr = vo/ut
  if (v(vp) - vo)/ut < hr
    let hr = (v(vp) - vo)/ut
  end
  set vo_s = "$&vo"
  set hr_s = "$&hr"
  ac dec 20 0.1 10meg
  let mag = abs(v(out))
  let ref = mag[0]
  meas ac fc when mag = ref/sqrt(2) fall=1
  echo "span_v = $s vo_v = $vo_s headroom_ut = $hr_s fc_hz = $&fc"
  destroy all
end
.endc
.end
