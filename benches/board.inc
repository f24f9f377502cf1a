* adc input: 2 kohm rppd in parallel with 1 pF cmim
.subckt adc IOUT VSS
XR IOUT VSS VSS rppd w=1u l=7.42u b=0
XC IOUT VSS cap_cmim w=25.8u l=25.8u
.ends adc

* monitor load: 2 kohm rppd
.subckt monitor IMON VSS
XR IMON VSS VSS rppd w=1u l=7.42u b=0
.ends monitor

* reference through 100 ohm and logic pins through 1 kohm
.subckt pinres G1S G0S T4S T3S T2S T1S T0S PDS VREFS G1 G0 T4 T3 T2 T1 T0 PD VREF
RREF VREFS VREF 100
RG1 G1S G1 1k
RG0 G0S G0 1k
RT4 T4S T4 1k
RT3 T3S T3 1k
RT2 T2S T2 1k
RT1 T1S T1 1k
RT0 T0S T0 1k
RPD PDS PD 1k
.ends pinres

* tayvo as mounted on the die, with its adc and monitor loads
.subckt rig IN G1S G0S T4S T3S T2S T1S T0S PDS VREFS IOUTL VDD VSS
XPIN G1S G0S T4S T3S T2S T1S T0S PDS VREFS G1 G0 T4 T3 T2 T1 T0 PD VREF pinres
XDUT IN IOUT IMON VREF G1 G0 T4 T3 T2 T1 T0 PD VDD VSS tayvo
VOUT IOUT IOUTL 0
XADC IOUTL VSS adc
XMON IMON VSS monitor
.ends rig

* the same with the three loops open
.subckt rig_open IN G1S G0S T4S T3S T2S T1S T0S PDS VREFS IOUTL GC G XS X SS S VDD VSS
XPIN G1S G0S T4S T3S T2S T1S T0S PDS VREFS G1 G0 T4 T3 T2 T1 T0 PD VREF pinres
XDUT IN IOUT IMON VREF G1 G0 T4 T3 T2 T1 T0 PD GC G XS X SS S VDD VSS amp
VOUT IOUT IOUTL 0
XADC IOUTL VSS adc
XMON IMON VSS monitor
.ends rig_open
