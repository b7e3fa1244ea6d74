v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p_CLK lab=CLK}
C {devices/ipin.sym} -400 -370 0 0 {name=p_D lab=D}
C {devices/opin.sym} -400 -340 0 0 {name=p_Q lab=Q}
C {devices/iopin.sym} -400 -310 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} -400 -280 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} -400 -250 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} -400 -220 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.15
W=0.84
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_M1_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_M1_D sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} -20 0 2 0 {name=l_M1_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_M1_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2
L=0.15
W=0.84
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l_M2_S sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l_M2_D sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 180 0 2 0 {name=l_M2_G sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 0 0 0 {name=l_M2_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l_M3_D sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l_M3_S sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 380 0 2 0 {name=l_M3_G sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 420 0 0 0 {name=l_M3_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_M4_D sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_M4_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 580 0 2 0 {name=l_M4_G sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_M4_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5
L=0.15
W=0.74
nf=1
mult=2
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l_M5_D sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 820 30 0 0 {name=l_M5_S sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 780 0 2 0 {name=l_M5_G sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_M5_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M25
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l_M25_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l_M25_D sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 980 0 2 0 {name=l_M25_G sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_M25_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M26
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 0 0 {name=l_M26_D sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 20 280 0 0 {name=l_M26_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -20 250 2 0 {name=l_M26_G sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l_M26_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=M24
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 220 0 0 {name=l_M24_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 280 0 0 {name=l_M24_D sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 180 250 2 0 {name=l_M24_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 250 0 0 {name=l_M24_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M6
L=0.15
W=1.12
nf=1
mult=2
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 220 0 0 {name=l_M6_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 420 280 0 0 {name=l_M6_D sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 380 250 2 0 {name=l_M6_G sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 250 0 0 {name=l_M6_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M7
L=0.15
W=0.74
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 220 0 0 {name=l_M7_D sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 620 280 0 0 {name=l_M7_S sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 580 250 2 0 {name=l_M7_G sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 250 0 0 {name=l_M7_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M8
L=0.15
W=0.74
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 220 0 0 {name=l_M8_D sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 820 280 0 0 {name=l_M8_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 780 250 2 0 {name=l_M8_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 820 250 0 0 {name=l_M8_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M9
L=0.15
W=1.12
nf=1
mult=2
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l_M9_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l_M9_D sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 980 250 2 0 {name=l_M9_G sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l_M9_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M10
L=0.15
W=0.64
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l_M10_D sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 20 530 0 0 {name=l_M10_S sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} -20 500 2 0 {name=l_M10_G sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 20 500 0 0 {name=l_M10_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M11
L=0.15
W=0.64
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 470 0 0 {name=l_M11_D sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 220 530 0 0 {name=l_M11_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 180 500 2 0 {name=l_M11_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 500 0 0 {name=l_M11_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M12
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 0 {name=l_M12_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 420 530 0 0 {name=l_M12_D sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 380 500 2 0 {name=l_M12_G sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 420 500 0 0 {name=l_M12_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M13
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 0 {name=l_M13_D sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 620 530 0 0 {name=l_M13_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 580 500 2 0 {name=l_M13_G sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 620 500 0 0 {name=l_M13_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M14
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 470 0 0 {name=l_M14_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 820 530 0 0 {name=l_M14_D sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 780 500 2 0 {name=l_M14_G sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 820 500 0 0 {name=l_M14_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M15
L=0.15
W=0.42
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l_M15_D sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l_M15_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 980 500 2 0 {name=l_M15_G sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l_M15_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M16
L=0.15
W=0.84
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 720 0 0 {name=l_M16_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 780 0 0 {name=l_M16_D sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} -20 750 2 0 {name=l_M16_G sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 20 750 0 0 {name=l_M16_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=M17
L=0.15
W=0.74
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 720 0 0 {name=l_M17_D sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 220 780 0 0 {name=l_M17_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 180 750 2 0 {name=l_M17_G sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 220 750 0 0 {name=l_M17_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=M18
L=0.15
W=0.84
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 720 0 0 {name=l_M18_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 420 780 0 0 {name=l_M18_D sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 380 750 2 0 {name=l_M18_G sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 420 750 0 0 {name=l_M18_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M19
L=0.15
W=0.74
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 720 0 0 {name=l_M19_D sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 620 780 0 0 {name=l_M19_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 580 750 2 0 {name=l_M19_G sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 620 750 0 0 {name=l_M19_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 800 750 0 0 {name=M20
L=0.15
W=1.12
nf=1
mult=2
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 720 0 0 {name=l_M20_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 820 780 0 0 {name=l_M20_D sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 780 750 2 0 {name=l_M20_G sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 820 750 0 0 {name=l_M20_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M21
L=0.15
W=0.74
nf=1
mult=2
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l_M21_D sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l_M21_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 980 750 2 0 {name=l_M21_G sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l_M21_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M22
L=0.15
W=0.55
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 0 {name=l_M22_S sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l_M22_D sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 1000 2 0 {name=l_M22_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l_M22_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M23
L=0.15
W=0.74
nf=1
mult=1
ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 970 0 0 {name=l_M23_D sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l_M23_S sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 180 1000 2 0 {name=l_M23_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l_M23_B sig_type=std_logic lab=VNB}
T {us_hs333__cpser_1: clocked-precharge SER D flip-flop (Islam 2011, 3.1.2), Q = D at rising CLK} -400 -480 0 0 0.4 0.4 {}
T {device roles and sizing: docs/storage_reconstruction.md} -400 -440 0 0 0.3 0.3 {}
