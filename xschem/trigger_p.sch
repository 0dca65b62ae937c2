v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
trigger_p.sch   CR detector driving the PMOS clamp gate
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {}
T {CSENSE 3.1 pF of cap_cmim; the inverter input adds about 1.2 pF.} 60 -120 0 0 0.25 0.25 {}
T {RSENSE about 1 MOhm of rhigh, w 0.5 um, folded (b 9).
RC about 4 us typical, as in trigger_n.} 60 100 0 0 0.25 0.25 {}
T {Inverter sized to swing the 56 pF clamp_p gate within the 10 ns edge.
NMOS 480 um pulls GATE down on an event, PMOS 160 um only holds it high.} 360 -300 0 0 0.25 0.25 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -220 0 0 {name=p3 lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 100 -40 0 0 {name=CSENSE
model=cap_cmim
w=45.5e-6
l=45.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 100 -70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 100 -10 0 0 {name=l2 lab=SENSE}
C {sg13g2_pr/rhigh.sym} 100 60 0 0 {name=RSENSE
w=0.5e-6
l=33.3e-6
model=rhigh
body=VSS
spiceprefix=X
b=9
m=1
}
C {lab_pin.sym} 100 30 0 0 {name=l3 lab=SENSE}
C {lab_pin.sym} 100 90 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -80 0 0 {name=MINV_P
l=0.4u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -110 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -80 0 0 {name=l6 lab=SENSE}
C {lab_pin.sym} 420 -80 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -50 0 1 {name=l8 lab=GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MINV_N
l=0.45u
w=480u
ng=48
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 10 0 1 {name=l9 lab=GATE}
C {lab_pin.sym} 380 40 0 0 {name=l10 lab=SENSE}
C {lab_pin.sym} 420 40 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 70 0 1 {name=l12 lab=VSS}
