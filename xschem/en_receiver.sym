v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* en_receiver.sym    EN Schmitt receiver with level shift to VDDQ
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 7 -120 0 -80 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=EN dir=in}
T {EN} -75 -10 0 0 0.2 0.2 {}
L 7 80 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ENV dir=out}
T {ENV} 75 -30 0 1 0.2 0.2 {}
L 7 80 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=ENQ dir=out}
T {ENQ} 75 10 0 1 0.2 0.2 {}
L 7 -40 -100 -40 -60 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout}
T {VDD} -35 -55 0 0 0.2 0.2 {}
L 7 -40 60 -40 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=VSS dir=inout}
T {VSS} -35 35 0 0 0.2 0.2 {}
L 7 40 -100 40 -60 {}
B 5 37.5 -102.5 42.5 -97.5 {name=VDDQ dir=inout}
T {VDDQ} 45 -55 0 0 0.2 0.2 {}
L 7 40 60 40 100 {}
B 5 37.5 97.5 42.5 102.5 {name=VSSQ dir=inout}
T {VSSQ} 45 35 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
