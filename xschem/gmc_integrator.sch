v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {gmc_integrator: self-biased two-transistor transconductor with its integrating MiM capacitor.
Reference paper, Section II, Fig. 1. The rail span VP - VN sets the bias current; there is no bias device.
Bodies have their own ports (VNW, VSUB): the level above ties them as the design record says.
Sizes are those of design/gmc_integrator.json; LVS holds the layout to them. A device of F fingers is drawn as W of one finger, nf=1, mult=F: what Magic extracts from the layout's F fingers (the kit's nf form reads the total W in its delvto and moves the threshold at fs).} -120 -330 0 0 0.3 0.3 {}
N 180 -100 120 -100 {lab=IN}
N 120 -100 120 0 {lab=IN}
N 120 0 120 100 {lab=IN}
N 120 100 180 100 {lab=IN}
N 40 0 120 0 {lab=IN}
N 220 -70 220 0 {lab=OUT}
N 220 0 220 70 {lab=OUT}
N 220 0 400 0 {lab=OUT}
N 400 0 480 0 {lab=OUT}
N 220 -130 220 -180 {lab=VP}
N 220 130 220 180 {lab=VN}
N 220 -100 300 -100 {lab=VNW}
N 220 100 300 100 {lab=VSUB}
N 400 60 400 120 {lab=VSUB}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 480 0 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 220 -180 3 0 {name=p3 lab=VP}
C {devices/iopin.sym} 220 180 1 0 {name=p4 lab=VN}
C {devices/iopin.sym} 300 -100 0 0 {name=p5 lab=VNW}
C {devices/iopin.sym} 400 120 1 0 {name=p6 lab=VSUB}
C {devices/lab_pin.sym} 300 100 2 0 {name=l1 sig_type=std_logic lab=VSUB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MP
L=16
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MN
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 30 0 0 {name=CI model=cap_mim_m3_1 W=22.215 L=22.215 MF=1 spiceprefix=X}
