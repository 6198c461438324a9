*-------------------------------------------------------------------------------
* smux.spice  sense-rail select for the window comparator
*-------------------------------------------------------------------------------
.subckt smux VCC1 VCC2 VCC3 VCC4 VCC5 VCC6 DTAP SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SEL7 SNS VCC VSS

*-------------------------------------------------------------------------------
* Select inverters
*-------------------------------------------------------------------------------
XPI1  selb1 SEL1  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
XNI1  selb1 SEL1  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XPI2  selb2 SEL2  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
XNI2  selb2 SEL2  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XPI3  selb3 SEL3  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
XNI3  selb3 SEL3  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XPI4  selb4 SEL4  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
XNI4  selb4 SEL4  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XPI5  selb5 SEL5  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
XNI5  selb5 SEL5  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XPI6  selb6 SEL6  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
XNI6  selb6 SEL6  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u
XPI7  selb7 SEL7  VCC   VCC  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u
XNI7  selb7 SEL7  VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u

*-------------------------------------------------------------------------------
* Pass switches
*-------------------------------------------------------------------------------
* PMOS alone is enough because every sensed rail sits within 0.1 V of VCC.
* The comparator input draws no DC current, so the on-resistance adds no error.
XMS1  SNS   selb1 VCC1  VCC  sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XMS2  SNS   selb2 VCC2  VCC  sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XMS3  SNS   selb3 VCC3  VCC  sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XMS4  SNS   selb4 VCC4  VCC  sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XMS5  SNS   selb5 VCC5  VCC  sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XMS6  SNS   selb6 VCC6  VCC  sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
XMS7  SNS   selb7 DTAP  VCC  sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u

*-------------------------------------------------------------------------------
* Wire-load estimates
*-------------------------------------------------------------------------------
CWSNS  SNS   VSS   60f

.ends smux
