v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -140 0 140 0 140 220 -140 220 -140 0 {}
L 7 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=VDD dir=inout}
T {VDD} -135 14 0 0 0.2 0.2 {}
L 7 -160 40 -140 40 {}
B 5 -162.5 37.5 -157.5 42.5 {name=VSS dir=inout}
T {VSS} -135 34 0 0 0.2 0.2 {}
L 7 -160 60 -140 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=XIN dir=inout}
T {XIN} -135 54 0 0 0.2 0.2 {}
L 7 -160 80 -140 80 {}
B 5 -162.5 77.5 -157.5 82.5 {name=XOUT dir=inout}
T {XOUT} -135 74 0 0 0.2 0.2 {}
L 7 -160 100 -140 100 {}
B 5 -162.5 97.5 -157.5 102.5 {name=EN dir=in}
T {EN} -135 94 0 0 0.2 0.2 {}
L 7 -160 120 -140 120 {}
B 5 -162.5 117.5 -157.5 122.5 {name=TRIM0 dir=in}
T {TRIM0} -135 114 0 0 0.2 0.2 {}
L 7 -160 140 -140 140 {}
B 5 -162.5 137.5 -157.5 142.5 {name=TRIM1 dir=in}
T {TRIM1} -135 134 0 0 0.2 0.2 {}
L 7 -160 160 -140 160 {}
B 5 -162.5 157.5 -157.5 162.5 {name=TRIM2 dir=in}
T {TRIM2} -135 154 0 0 0.2 0.2 {}
L 7 -160 180 -140 180 {}
B 5 -162.5 177.5 -157.5 182.5 {name=TRIM3 dir=in}
T {TRIM3} -135 174 0 0 0.2 0.2 {}
L 7 -160 200 -140 200 {}
B 5 -162.5 197.5 -157.5 202.5 {name=TRIM4 dir=in}
T {TRIM4} -135 194 0 0 0.2 0.2 {}
L 7 140 20 160 20 {}
B 5 157.5 17.5 162.5 22.5 {name=CLK dir=out}
T {CLK} 135 14 0 1 0.2 0.2 {}
L 7 140 40 160 40 {}
B 5 157.5 37.5 162.5 42.5 {name=VALID dir=out}
T {VALID} 135 34 0 1 0.2 0.2 {}
T {@symname} -40 225 0 0 0.3 0.3 {}
T {@name} -40 -25 0 0 0.3 0.3 {}
