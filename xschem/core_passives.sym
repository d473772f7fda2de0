v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* core_passives.sym  symbol of the core passives
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 270 130 270 {}
L 4 -130 -10 -130 270 {}
L 4 130 -10 130 270 {}
T {@symname} -60 110 0 0 0.3 0.3 {}
T {@name} 135 -30 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 4 -150 10 -130 10 {}
T {VDD} -125 4 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 4 -150 30 -130 30 {}
T {VSS} -125 24 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=TP dir=inout}
L 4 -150 50 -130 50 {}
T {TP} -125 44 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=TN dir=inout}
L 4 -150 70 -130 70 {}
T {TN} -125 64 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=SP dir=inout}
L 4 -150 90 -130 90 {}
T {SP} -125 84 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=SN dir=inout}
L 4 -150 110 -130 110 {}
T {SN} -125 104 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=VGP dir=inout}
L 4 -150 130 -130 130 {}
T {VGP} -125 124 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=VGN dir=inout}
L 4 -150 150 -130 150 {}
T {VGN} -125 144 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=PW dir=inout}
L 4 -150 170 -130 170 {}
T {PW} -125 164 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=NBIAS dir=inout}
L 4 -150 190 -130 190 {}
T {NBIAS} -125 184 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=VTUNE dir=in}
L 4 -150 210 -130 210 {}
T {VTUNE} -125 204 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=S1P dir=inout}
L 4 -150 230 -130 230 {}
T {S1P} -125 224 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=S2P dir=inout}
L 4 -150 250 -130 250 {}
T {S2P} -125 244 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=S3P dir=inout}
L 4 130 10 150 10 {}
T {S3P} 125 4 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=S4P dir=inout}
L 4 130 30 150 30 {}
T {S4P} 125 24 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=S5P dir=inout}
L 4 130 50 150 50 {}
T {S5P} 125 44 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=S6P dir=inout}
L 4 130 70 150 70 {}
T {S6P} 125 64 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=S7P dir=inout}
L 4 130 90 150 90 {}
T {S7P} 125 84 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=S1N dir=inout}
L 4 130 110 150 110 {}
T {S1N} 125 104 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=S2N dir=inout}
L 4 130 130 150 130 {}
T {S2N} 125 124 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=S3N dir=inout}
L 4 130 150 150 150 {}
T {S3N} 125 144 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=S4N dir=inout}
L 4 130 170 150 170 {}
T {S4N} 125 164 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=S5N dir=inout}
L 4 130 190 150 190 {}
T {S5N} 125 184 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=S6N dir=inout}
L 4 130 210 150 210 {}
T {S6N} 125 204 0 1 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=S7N dir=inout}
L 4 130 230 150 230 {}
T {S7N} 125 224 0 1 0.2 0.2 {}
