* ----------------------------------------------------------------------------
* switch_ideal.spice
* Ideal stand-ins for switch_tg and switch_p
* ----------------------------------------------------------------------------
*
* Same names and ports as the extracted cells. CTL above VDD/2 closes the
* switch, which injects no charge.

.model swideal sw vt=0 vh=0 ron=100 roff=1e12

.subckt switch_tg A B CTL VDD VSS
ehalf half VSS VDD VSS 0.5
s1    A    B   CTL half swideal
.ends

.subckt switch_p A B CTL VDD VSS
ehalf half VSS VDD VSS 0.5
s1    A    B   CTL half swideal
.ends
