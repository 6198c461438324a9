*-------------------------------------------------------------------------------
* passives.spice  lumped line, coil and return models
*-------------------------------------------------------------------------------
* Every loss is a fixed series resistance that gives the stated Q at 180 GHz.

.param fq_passive = 180e9
.param pi_passive = 3.14159265358979

*-------------------------------------------------------------------------------
* line: pi L-C section, Q 15
*-------------------------------------------------------------------------------
.subckt line A B VSS l=50p c=20f
Cin      A     VSS    {c/2}
Lser     A     mid    {l}
Rser     mid   B      {2*pi_passive*fq_passive*l/15}
Cout     B     VSS    {c/2}
.ends line

*-------------------------------------------------------------------------------
* coil: L with series loss, Q 12, and cp/2 to VSS at each end
*-------------------------------------------------------------------------------
.subckt coil A B VSS l=50p cp=2f
Cin      A     VSS    {cp/2}
Lser     A     mid    {l}
Rser     mid   B      {2*pi_passive*fq_passive*l/12}
Cout     B     VSS    {cp/2}
.ends coil

*-------------------------------------------------------------------------------
* emitter return: slotted M1-M2 ground plane
*-------------------------------------------------------------------------------
* 0.5 ohm and 0.7 pH give about 1 ohm at 200 GHz.
.subckt eret E VSS
Rret     E     mid    0.5
Lret     mid   VSS    0.7p
.ends eret

*-------------------------------------------------------------------------------
* cap feed: line loss that gives the coupling cap its Q of 10
*-------------------------------------------------------------------------------
* The kit's cap_cmim holds only 55 milliohm, so this resistance is placed in
* series with every coupling cap. Its c is the value of the cap that it feeds.
.subckt capfeed A B c=200f
Rfeed    A     B      {1/(2*pi_passive*fq_passive*c*10)}
.ends capfeed
