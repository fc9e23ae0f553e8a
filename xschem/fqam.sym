v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 0 -90 0 -60 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout pinnumber=1}
T {VDD} 4 -56 0 0 0.2 0.2 {}
L 4 0 60 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout pinnumber=2}
T {VSS} 4 42 0 0 0.2 0.2 {}
L 4 -100 20 -70 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in pinnumber=3}
T {VREF} -65 14 0 0 0.2 0.2 {}
L 4 -100 40 -70 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in pinnumber=4}
T {PD} -65 34 0 0 0.2 0.2 {}
L 4 -100 -40 -70 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=V1 dir=in pinnumber=5}
T {V1} -65 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -70 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=V2P dir=in pinnumber=6}
T {V2P} -65 -26 0 0 0.2 0.2 {}
L 4 -100 0 -70 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=V2N dir=in pinnumber=7}
T {V2N} -65 -6 0 0 0.2 0.2 {}
L 4 100 -20 70 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VO dir=out pinnumber=8}
T {VO} 65 -26 0 1 0.2 0.2 {}
L 4 100 20 70 20 {}
B 5 97.5 17.5 102.5 22.5 {name=IO dir=out pinnumber=9}
T {IO} 65 14 0 1 0.2 0.2 {}
T {@symname} -70 -90 0 0 0.3 0.3 {}
T {@name} 10 65 0 0 0.2 0.2 {}
