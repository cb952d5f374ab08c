v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Test bench of gmc_integrator: unity feedback (IN and OUT one net), the design record's well_knee
tie below its knee (VN 0, VP the span, VNW at vdd 1.0 V, VSUB 0), an AC current into OUT; fc is where |v(out)| falls
3 dB below its 1 mHz value. `make tb` writes its netlist and the kit's combined section (tt) beside it.} -300 -420 0 0 0.25 0.25 {}
C {gmc_integrator.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 80 0 2 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} -20 -80 1 0 {name=l3 lab=VP}
C {devices/gnd.sym} -20 80 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 20 -80 1 0 {name=l5 lab=VNW}
C {devices/gnd.sym} 20 80 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -200 -200 0 0 {name=vvp value="dc 0.54"}
C {devices/lab_pin.sym} -200 -230 1 0 {name=l7 lab=VP}
C {devices/gnd.sym} -200 -170 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 200 -200 0 0 {name=vvnw value="dc 1.0"}
C {devices/lab_pin.sym} 200 -230 1 0 {name=l9 lab=VNW}
C {devices/gnd.sym} 200 -170 0 0 {name=l10 lab=0}
C {devices/isource.sym} 200 100 0 0 {name=iac value="dc 0 ac 1"}
C {devices/gnd.sym} 200 70 2 0 {name=l11 lab=0}
C {devices/lab_pin.sym} 200 130 3 0 {name=l12 lab=OUT}
C {devices/code_shown.sym} -300 200 0 0 {name=models only_toplevel=false
value=".include models_tt.spice
.option gmin=1e-16
.control
set num_threads=1
ac dec 20 1m 10meg
let mag = abs(v(out))
let ref = mag[0]
meas ac fc_hz when mag = ref/sqrt(2) fall=1
.endc"}
