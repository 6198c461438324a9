*-------------------------------------------------------------------------------
* gstage.spice  gain stage with its replica mirror
*-------------------------------------------------------------------------------
.subckt gstage B C E VCCL IB EN VCC VSS

* coupling cap, 603 fF: Q-10 feed resistance 0.15 ohm
XCc      B        base     cap_cmim w=20.0u l=20.0u

* amplifier, three Nx = 1 instances: 2.0 mA/Nx at 6.0 mA, near peak Gmax
XQ1      C        base     E        VSS      npn13G2 Nx=1
XQ2      C        base     E        VSS      npn13G2 Nx=1
XQ3      C        base     E        VSS      npn13G2 Nx=1

* wire-load estimates, base and collector runs to three instances
Cwb      base     VSS      3f
Cwc      C        VSS      3f

* base feed, one rppd unit (R_B)
XRb      base     IB       VSS      rppd w=0.5u l=2u b=0

* Replica of three separate Nx = 1 instances, about 0.14 mA each at tt, in
* front of the stage's bias loop.
XQr1     IB       rbase    remit1   VSS      npn13G2 Nx=1
XQr2     IB       rbase    remit2   VSS      npn13G2 Nx=1
XQr3     IB       rbase    remit3   VSS      npn13G2 Nx=1

* Each replica emitter carries rhigh and rsil, 1.8 times the drop that set the
* stage without its loop, so the replica needs about 0.42 mA of its 0.75 mA
* branch at tt and the branch still covers the corner that needs the most.
XRh1     remit1   rdeg1    VSS      rhigh w=10u l=1.26u b=0
XRd1     rdeg1    VSS      VSS      rsil w=0.5u l=50u b=0
XRh2     remit2   rdeg2    VSS      rhigh w=10u l=1.26u b=0
XRd2     rdeg2    VSS      VSS      rsil w=0.5u l=50u b=0
XRh3     remit3   rdeg3    VSS      rhigh w=10u l=1.26u b=0
XRd3     rdeg3    VSS      VSS      rsil w=0.5u l=50u b=0

* replica base feed, 8 R_B in series
XRf1     IB       rfeed1   VSS      rppd w=0.5u l=2u b=0
XRf2     rfeed1   rfeed2   VSS      rppd w=0.5u l=2u b=0
XRf3     rfeed2   rfeed3   VSS      rppd w=0.5u l=2u b=0
XRf4     rfeed3   rfeed4   VSS      rppd w=0.5u l=2u b=0
XRf5     rfeed4   rfeed5   VSS      rppd w=0.5u l=2u b=0
XRf6     rfeed5   rfeed6   VSS      rppd w=0.5u l=2u b=0
XRf7     rfeed6   rfeed7   VSS      rppd w=0.5u l=2u b=0
XRf8     rfeed7   rbase    VSS      rppd w=0.5u l=2u b=0

* sense resistor, 3 rsil units at 2 mA each
XRs1     VCC      VCCL     VSS      rsil w=2u l=8u b=0
XRs2     VCC      VCCL     VSS      rsil w=2u l=8u b=0
XRs3     VCC      VCCL     VSS      rsil w=2u l=8u b=0

* rail decoupling, 1.36 pF
XCd      VCCL     VSS      cap_cmim w=30u l=30u

* A disabled branch leaves the replica node floating, so this long PMOS
* feeds it about 0.5 uA while EN is low. The stage then idles near 1 uA,
* which keeps the npn13G2 self-heating network out of its zero-current stall.
XMk      IB       EN       VCC      VCC      sg13_lv_pmos w=0.15u l=10u ng=1
+        ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

.ends gstage
