v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rr1
w=0.5e-6
l=0.52e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=407
}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rg1
w=0.5e-6
l=0.7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.00k
}
