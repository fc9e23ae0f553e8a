* CDTA
.subckt cdta VDD VSS VREF PD IBF IB P N Z XP XN
* power-down inverter
XMI1 PDB PD VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XMI2 PDB PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* IBF into an NMOS diode, and a PMOS diode on a copy of it
XMFS IBF PDB FBN VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMF1 FBN FBN VSS VSS sg13_hv_nmos w=8u l=4u ng=1 m=1
XMF2 FBP FBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMF3 FBP FBP VDD VDD sg13_hv_pmos w=6u l=4u ng=1 m=1
* gate of the NMOS copies' cascodes, about 0.6 V above a threshold
XVC1 VC FBP VDD VDD sg13_hv_pmos w=6u l=4u ng=1 m=1
XVC2 VC VC VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1
* P amplifier, holding P at VREF
XEA1 OA P TA VSS sg13_hv_nmos w=36u l=8u ng=1 m=1
XEA2 DA VREF TA VSS sg13_hv_nmos w=36u l=8u ng=1 m=1
XEA3 DA DA VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=1
XEA4 OA DA VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=1
XEA5 TA FBN VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1
* servo, holding N at P
XES1 OB N TB VSS sg13_hv_nmos w=72u l=8u ng=1 m=1
XES2 DB P TB VSS sg13_hv_nmos w=72u l=8u ng=1 m=1
XES3 DB DB VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=1
XES4 OB DB VDD VDD sg13_hv_pmos w=16u l=8u ng=1 m=1
XES5 TB FBN VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=1
* P follower, class AB from a battery driven by a source follower
XPF1 VDD OA MP MP sg13_hv_nmos w=4u l=1u ng=1 m=1
XPF2 MP FBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XPB1 GAP FBP VDD VDD sg13_hv_pmos w=6u l=4u ng=1 m=1
XPB2 GAP GAP MP MP sg13_hv_nmos w=10u l=1u ng=1 m=1
XPB3 GBP GBP MP MP sg13_hv_pmos w=15u l=1u ng=1 m=1
XPB4 GBP FBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XPO1 DNP GAP P P sg13_hv_nmos w=20u l=1u ng=1 m=1
XPO2 DPP GBP P P sg13_hv_pmos w=30u l=1u ng=1 m=1
XPD1 DNP DNP VDD VDD sg13_hv_pmos w=120u l=8u ng=1 m=1
XPK1 DPP VC DPQ VSS sg13_hv_nmos w=48u l=2u ng=1 m=1
XPD2 DPQ DPP VSS VSS sg13_hv_nmos w=112u l=14u ng=1 m=1
* copies of the P follower's currents into N; the NMOS copy's cascode holds its drain at its
* diode's
XPC1 N DNP VDD VDD sg13_hv_pmos w=120u l=8u ng=1 m=1
XPK2 N VC NQ VSS sg13_hv_nmos w=48u l=2u ng=1 m=1
XPC2 NQ DPP VSS VSS sg13_hv_nmos w=112u l=14u ng=1 m=1
* clamps that pull P's and N's sourcing mirror gates at once from VDD to FBP plus their own V_SG
* after the power-down release; they carry under 1 nA once the mirrors conduct
XCP1 VSS FBP DNP VDD sg13_hv_pmos w=10u l=1u ng=1 m=1
XCN1 VSS FBP DNN VDD sg13_hv_pmos w=10u l=1u ng=1 m=1
* N follower
XNF1 VDD OB MN MN sg13_hv_nmos w=4u l=1u ng=1 m=1
XNF2 MN FBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XNB1 GAN FBP VDD VDD sg13_hv_pmos w=6u l=4u ng=1 m=1
XNB2 GAN GAN MN MN sg13_hv_nmos w=10u l=1u ng=1 m=1
XNB3 GBN GBN MN MN sg13_hv_pmos w=15u l=1u ng=1 m=1
XNB4 GBN FBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XNO1 DNN GAN N N sg13_hv_nmos w=20u l=1u ng=1 m=1
XNO2 DPN GBN N N sg13_hv_pmos w=30u l=1u ng=1 m=1
XND1 DNN DNN VDD VDD sg13_hv_pmos w=80u l=8u ng=1 m=1
XNK1 DPN VC DNQ VSS sg13_hv_nmos w=48u l=2u ng=1 m=1
XND2 DNQ DPN VSS VSS sg13_hv_nmos w=56u l=11u ng=1 m=1
* copies of the N follower's currents into Z, the NMOS copy cascoded as into N
XNC1 Z DNN VDD VDD sg13_hv_pmos w=80u l=8u ng=1 m=1
XNK2 Z VC ZQ VSS sg13_hv_nmos w=48u l=2u ng=1 m=1
XNC2 ZQ DPN VSS VSS sg13_hv_nmos w=56u l=11u ng=1 m=1
* IB into an NMOS diode, and the two OTA tails
XMBS IB PDB IBN VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XMB1 IBN IBN VSS VSS sg13_hv_nmos w=10u l=4u ng=1 m=1
XMB2 TN IBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1 m=1
XMB3 TP IBN VSS VSS sg13_hv_nmos w=40u l=4u ng=1 m=1
* OTA to XN, load diode on the VREF side
XON1 LN VREF TN VSS sg13_hv_nmos w=112u l=10u ng=1 m=1
XON2 XN Z TN VSS sg13_hv_nmos w=112u l=10u ng=1 m=1
XON3 LN LN VDD VDD sg13_hv_pmos w=16u l=10u ng=1 m=1
XON4 XN LN VDD VDD sg13_hv_pmos w=16u l=10u ng=1 m=1
* OTA to XP, load diode on the Z side
XOP1 LP Z TP VSS sg13_hv_nmos w=112u l=10u ng=1 m=1
XOP2 XP VREF TP VSS sg13_hv_nmos w=112u l=10u ng=1 m=1
XOP3 LP LP VDD VDD sg13_hv_pmos w=16u l=10u ng=1 m=1
XOP4 XP LP VDD VDD sg13_hv_pmos w=16u l=10u ng=1 m=1
* power-down switches, holding the isolated wells' nodes and P and N at VREF
XX1 FBN PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX2 IBN PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX16 VC PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX3 FBP PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XX4 DA PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XX11 DB PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
XX5 OA PD VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX6 OB PD VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX7 GAP PD VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX8 GAN PD VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX9 GBP PD VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX10 GBN PD VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX12 MP PD VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX13 MN PD VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX14 P PD VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XX15 N PD VREF VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* In power-down each of these nodes lies between two devices that are off, and at -40 C leakage
* alone leaves it undefined, which stalls ngspice's operating point. The mirror gates stay free,
* so that the release starts as before, and Z stays open for the memristor's state.
* mm_ok=0 keeps them out of the kit's mismatch draws, as in the bias block.
* power-down switches on the output mirrors' cascode sources and the OTA loads
XX17 DPQ PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=0
XX18 NQ PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=0
XX19 DNQ PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=0
XX20 ZQ PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 mm_ok=0
XX21 LN PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 mm_ok=0
XX22 LP PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1 mm_ok=0
* gate capacitance on both amplifier outputs
XKA VSS OA VSS VSS sg13_hv_nmos w=16u l=16u ng=1 m=1
XKB VSS OB VSS VSS sg13_hv_nmos w=16u l=16u ng=1 m=1
* bleeds from each sourcing mirror gate into the same stage's sinking diode (1.7 uA at tt while P
* sinks), so that after the release the gate falls on more than the class-AB least current; both
* mirrors carry the bleed, so the copies' difference is unchanged; off in power-down. They follow
* the other devices so that those keep their mismatch draws.
XBP DNP PDB DPP VSS sg13_hv_nmos w=1u l=80u ng=1 m=1
XBN DNN PDB DPN VSS sg13_hv_nmos w=1u l=80u ng=1 m=1
.ends
