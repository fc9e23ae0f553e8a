* Multiplier
.subckt fqam VDD VSS VREF PD V1 V2P V2N VO IO
* bias block
XBF VDD VSS VREF PD BF bias
* power-down inverter
XMI1 PDB PD VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XMI2 PDB PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* bias current into an NMOS diode, copied into a PMOS diode
XMG1 BF BF VSS VSS sg13_hv_nmos w=8u l=4u ng=1 m=1
XMG2 FP BF VSS VSS sg13_hv_nmos w=8u l=4u ng=1 m=1
XMG3 FP FP VDD VDD sg13_hv_pmos w=80u l=4u ng=1 m=1
* PMOS copies into the CDTA's two bias inputs
XMG4 IBF FP VDD VDD sg13_hv_pmos w=80u l=4u ng=1 m=1
XMG7 IB FP VDD VDD sg13_hv_pmos w=80u l=4u ng=1 m=1
* PMOS copies into the gate followers, long so that their mismatch stays under the followers'
XMG5 GP FP VDD VDD sg13_hv_pmos w=128u l=8u ng=1 m=1
XMG6 GN FP VDD VDD sg13_hv_pmos w=128u l=8u ng=1 m=1
* gate followers, each in a well on its own source
XFP VSS V2P GP GP sg13_hv_pmos w=16u l=6.7u ng=1 m=1
XFN VSS V2N GN GN sg13_hv_pmos w=16u l=6.7u ng=1 m=1
* triode pair in one p-well on the drains, so that the body never raises the threshold
XMP V1 GP P V1 sg13_hv_nmos w=10u l=8.5u ng=1 m=1
XMN V1 GN N V1 sg13_hv_nmos w=10u l=8.5u ng=1 m=1
* CDTA, Z held at VO by XN
XCD VDD VSS VREF PD IBF IB P N VO IO VO cdta
* power-down switches
XX1 BF PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX2 FP PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
