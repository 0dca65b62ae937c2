v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
secondary.sch   secondary CDM stage for the protected input
------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {}
T {Not placed in esd_pad.spice. Its figures and the two larger
stages tried are in records/attempts/cdm_secondary_*.rst.} 0 -340 0 0 0.25 0.25 {}
T {RSERIES 1 x 1.66 um of rppd, 496 Ohm at typical (539 Ohm at
slow_cold, 454 Ohm at fast_hot), sized for 500 Ohm nominal.
1 um wide, as the kit's own secondary protection. It carries
up to 13 mA in a 500 V CDM event.} 360 -260 0 0 0.25 0.25 {}
T {MN 2 x 1 um fingers, L 0.45 um minimum, gate, source and
bulk on the pad cell's VSS. MP 2 x 1 um fingers, L 0.4 um,
on VDD. The widest pair whose pad capacitance (2.17 fF with
RSERIES at the slow-hot crossing) fits the 2.4 fF that the
high-capacitance extraction of pad_devices leaves free.
One instance a finger for the junction model's imax. The
drain strip (0.38 um) is shared by the two fingers, and each
source strip is the kit's single contact row (0.34 um).} 360 -20 0 0 0.25 0.25 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=PAD}
C {iopin.sym} 40 -260 0 0 {name=p2 lab=IN}
C {iopin.sym} 40 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} 40 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RSERIES
w=1e-6
l=1.66e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -230 0 0 {name=l1 lab=PAD}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=IN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN[1:0]
l=0.45u
w=1u
ng=1
m=1
ad=0.19p
pd=1.38u
as=0.34p
ps=1.68u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MP[1:0]
l=0.4u
w=1u
ng=1
m=1
ad=0.19p
pd=1.38u
as=0.34p
ps=1.68u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps"
}
C {lab_pin.sym} 220 -90 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l10 lab=IN}
