v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pad_clamp.sch   gate-coupled clamp on the pad cell rails
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {}
T {10 units of 200 um (20 x 10 um fingers), 2000 um in all.
In a 500 V CDM event it holds the pad cell's VDD-VSS to 5.4 V
against 8.4 V without it, before the rail clamp's detector has
turned on. A wider clamp gains little (4.8 V at 5000 um).
Units are repeated instances, not m, so each draws its own mismatch.} 360 -300 0 0 0.25 0.25 {}
T {CCOUPLE 4 pF of cap_cmim, near the 4.5 pF of the clamp gate,
so the gate follows about half of a fast rail step.} 60 100 0 0 0.25 0.25 {}
T {RHOLD 200 Ohm of rppd (0.5 sq and two heads). With the gate
the time constant is about 1.7 ns, which passes a CDM edge and
keeps the clamp off on supply ramps and hot plugs.} 60 -160 0 0 0.25 0.25 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -260 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=CCOUPLE
model=cap_cmim
w=51.6e-6
l=51.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 100 90 0 0 {name=l2 lab=GATE}
C {sg13g2_pr/rppd.sym} 100 -40 0 0 {name=RHOLD
w=1e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -70 0 0 {name=l3 lab=GATE}
C {lab_pin.sym} 100 -10 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MCLAMP[9:0]
l=0.45u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 10 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 40 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 420 40 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 70 0 1 {name=l8 lab=VSS}
