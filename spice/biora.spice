* biora top level

* input ladder and source coils, shared with the input-stage benches
.param l_shunt = 2.76n
.param l_source_n = 0.8n
.param l_source_p = 0.56n

* gate joins the pad directly: the ladder needs no series gate coil
.subckt biora RFIN RFOUT EN VDD VSS
Xcore RFIN RFIN SRCN SRCP X1 VBN2 VBT EN VDD VSS core
Xstage2 X1 X2 VBN2 VDD VSS stage2
Xbuffer X2 RFOUT VBT VDD VSS buffer

* input coils
XLP RFIN VSS coil l={l_shunt}
XLS SRCN VSS coil l={l_source_n}
XLSP SRCP VDD coil l={l_source_p}

* supply decoupling at the far end of lsp, so srcp has no capacitor to ground
XCD1 VDD VSS cap_cmim w=60u l=60u m=1
XCD2 VDD VSS cap_cmim w=60u l=60u m=1
XCD3 VDD VSS cap_cmim w=60u l=60u m=1
XCD4 VDD VSS cap_cmim w=60u l=60u m=1
.ends biora
