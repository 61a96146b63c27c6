* biora top level

* input ladder and source coils, shared with the input-stage benches
.param l_shunt = 3.39n
.param l_gate = 0.465n
.param l_source_n = 0.646n
.param l_source_p = 0.824n

* the input stage returns through its own pads, vddi and vssi
.subckt biora RFIN RFOUT EN VDD VSS VDDI VSSI
Xcore RFIN GATE SRCN SRCP X1 VBN2 VBT EN VDD_BIAS VSS VSSI core
Xstage2 X1 X2 VBN2 VDD_STAGE2 VSS stage2
Xbuffer X2 RFOUT VBT VDD_BUFFER VSS buffer

* zero-volt supply probes for the bias bench. the core's vdd feeds the bias
* alone, since the input stage draws its current through vddi.
VBIAS VDD VDD_BIAS 0
VSTAGE2 VDD VDD_STAGE2 0
VBUFFER VDD VDD_BUFFER 0

* input coils. lg in series with the gate turns the capacitive input near
* 10.6 ghz back toward 50 ohm.
XLP RFIN VSSI coil l={l_shunt}
XLG RFIN GATE coil l={l_gate}
XLS SRCN VSSI coil l={l_source_n}
XLSP SRCP VDDI coil l={l_source_p}

* supply decoupling, each mim damped by its own rppd against the bond wire.
* 30 ohm a mim gives 7.5 ohm on 21.6 pf, the characteristic impedance of the
* 1 nh supply and 0.2 nh ground wires, so that loop has a q near 1.
XCD1 VDD DD1 cap_cmim w=60u l=60u m=1
XRD1 DD1 VSS VSS rppd w=10u l=0.944u m=1 b=0
XCD2 VDD DD2 cap_cmim w=60u l=60u m=1
XRD2 DD2 VSS VSS rppd w=10u l=0.944u m=1 b=0
XCD3 VDD DD3 cap_cmim w=60u l=60u m=1
XRD3 DD3 VSS VSS rppd w=10u l=0.944u m=1 b=0
XCD4 VDD DD4 cap_cmim w=60u l=60u m=1
XRD4 DD4 VSS VSS rppd w=10u l=0.944u m=1 b=0

* decoupling at the far end of lsp, so srcp has no capacitor to ground.
* m1p's signal current returns through it, so its damping stays near 7 ohm a
* mim, since more lowered the band floor and raised no k.
XCI1 VDDI DI1 cap_cmim w=60u l=60u m=1
XRI1 DI1 VSSI VSS rppd w=28u l=0.5u m=1 b=0
XCI2 VDDI DI2 cap_cmim w=60u l=60u m=1
XRI2 DI2 VSSI VSS rppd w=28u l=0.5u m=1 b=0

* damped tie between the two grounds, 25 ohm and 29 pf a branch. stage 2's
* current returns through the vss wire, and without the tie the bounce of vss
* against vssi takes k below 1 over the bond-wire sweep. a single mim may be
* 75 um a side at most, so each branch has four.
XCG1 VSS DG1 cap_cmim w=69.5u l=69.5u m=4
XRG1 DG1 VSSI VSS rppd w=10u l=0.718u m=1 b=0
XCG2 VSS DG2 cap_cmim w=69.5u l=69.5u m=4
XRG2 DG2 VSSI VSS rppd w=10u l=0.718u m=1 b=0
.ends biora
