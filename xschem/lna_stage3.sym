v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 380 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
T {IN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OUT dir=out}
T {OUT} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDD dir=inout}
T {VDD} -75 74 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VSS dir=inout}
T {VSS} -75 114 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=EN dir=in}
T {EN} -75 154 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=OUTN dir=in}
T {OUTN} -75 194 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=TRIM0 dir=in}
T {TRIM0} -75 234 0 0 0.2 0.2 {}
L 4 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=TRIM1 dir=in}
T {TRIM1} -75 274 0 0 0.2 0.2 {}
L 4 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=TRIM2 dir=in}
T {TRIM2} -75 314 0 0 0.2 0.2 {}
L 4 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=TRIM3 dir=in}
T {TRIM3} -75 354 0 0 0.2 0.2 {}
T {@symname} -60 385 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
