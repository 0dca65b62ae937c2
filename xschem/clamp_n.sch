v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
clamp_n.sch   NMOS rail clamp unit array
------------------------------------------------------------} 0 -320 0 0 0.3 0.3 {}
T {20 units of 200 um (20 x 10 um fingers), 4000 um in all.
Twice the 2000 um that holds VDD-VSS under 3 V at 1.33 A, because
the extra width takes 0.7 V off the PS and ND pad peaks.
L 0.45 um minimum for the lowest on-resistance.
Units are repeated instances, not m, so each draws its own mismatch.} 260 -60 0 0 0.25 0.25 {}
C {iopin.sym} 40 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -140 0 0 {name=p3 lab=GATE}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MCLAMP[19:0]
l=0.45u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 220 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 30 0 1 {name=l4 lab=VSS}
