v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clamp_p.sch   PMOS rail clamp unit array
------------------------------------------------------------} 0 -320 0 0 0.3 0.3 {}
T {120 units of 200 um (20 x 10 um fingers), 24000 um in all.
Four times the first 6000 um, because the clamp costs no pad
capacitance and its drop is part of every PS and ND peak
(0.41 V less at slow_cold, design notes section 2).
L 0.4 um minimum. Repeated instances, not m.} 260 -60 0 0 0.25 0.25 {}
C {iopin.sym} 40 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -140 0 0 {name=p3 lab=GATE}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MCLAMP[119:0]
l=0.4u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=VSS}
