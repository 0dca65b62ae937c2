v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pad_devices.sch   complementary pad devices of esd_pad
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {}
T {MN_PAD 52 x 10 um fingers, L 0.45 um minimum, one instance
a finger as extraction gives them. With MP_PAD's, the widest pair
that keeps the pad capacitance within 600 fF at the slow-hot
crossing on the high-capacitance extraction, with source straps
sized for their current (1 um per 30 mA). Drain strips
0.38 um (one contact), shared by two fingers: ad/pd are the
drawn 1.9p and 10.38u a finger, and as/ps the average of the
drawn source strips.} 260 60 0 0 0.25 0.25 {}
T {MP_PAD 58 x 10 um fingers, L 0.4 um minimum.
Wider than MN_PAD so that its rising junction capacitance
cancels the falling NMOS one over 0 V to VDD. Pad leakage with
the pad at 0 V is 12.0 of 20 nA at fast_hot and 85 C.} 260 -220 0 0 0.25 0.25 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=PAD}
C {iopin.sym} 40 -260 0 0 {name=p2 lab=VDD}
C {iopin.sym} 40 -220 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -160 0 0 {name=MP_PAD[57:0]
l=0.4u
w=10u
ng=1
m=1
ad=1.9p
pd=10.38u
as=2.21p
ps=10.78u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps pre_layout=0"
}
C {lab_pin.sym} 220 -190 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -160 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 -160 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -130 0 1 {name=l4 lab=PAD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN_PAD[51:0]
l=0.45u
w=10u
ng=1
m=1
ad=1.9p
pd=10.38u
as=5.1p
ps=11.39u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps pre_layout=0"
}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=PAD}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l8 lab=VSS}
