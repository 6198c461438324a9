*-------------------------------------------------------------------------------
* gstage.spice  gain stage with its replica mirror
*-------------------------------------------------------------------------------
.subckt gstage B C E VCCL IB EN VCC VSS

* coupling cap, 115 fF: Q-10 feed resistance 0.77 ohm
XCc      B        base     cap_cmim w=8.7u l=8.7u

* amplifier, four Nx = 2 instances: 8 stripes, 0.75 mA/Nx at 6.0 mA
XQ1      C        base     E        VSS      npn13G2 Nx=2
XQ2      C        base     E        VSS      npn13G2 Nx=2
XQ3      C        base     E        VSS      npn13G2 Nx=2
XQ4      C        base     E        VSS      npn13G2 Nx=2

* wire-load estimates, base and collector runs to four instances
Cwb      base     VSS      3f
Cwc      C        VSS      3f

* base feed, one rppd unit (R_B)
XRb      base     IB       VSS      rppd w=0.5u l=2u b=0

* replica, one Nx = 1 instance: 1/8 of the stage
XQr      IB       rbase    remit    VSS      npn13G2 Nx=1

* replica base feed, 8 R_B in series
XRf1     IB       rfeed1   VSS      rppd w=0.5u l=2u b=0
XRf2     rfeed1   rfeed2   VSS      rppd w=0.5u l=2u b=0
XRf3     rfeed2   rfeed3   VSS      rppd w=0.5u l=2u b=0
XRf4     rfeed3   rfeed4   VSS      rppd w=0.5u l=2u b=0
XRf5     rfeed4   rfeed5   VSS      rppd w=0.5u l=2u b=0
XRf6     rfeed5   rfeed6   VSS      rppd w=0.5u l=2u b=0
XRf7     rfeed6   rfeed7   VSS      rppd w=0.5u l=2u b=0
XRf8     rfeed7   rbase    VSS      rppd w=0.5u l=2u b=0

* replica degeneration, 8 rsil units in parallel (4 ohm)
XRe1     remit    VSS      VSS      rsil w=2u l=8u b=0
XRe2     remit    VSS      VSS      rsil w=2u l=8u b=0
XRe3     remit    VSS      VSS      rsil w=2u l=8u b=0
XRe4     remit    VSS      VSS      rsil w=2u l=8u b=0
XRe5     remit    VSS      VSS      rsil w=2u l=8u b=0
XRe6     remit    VSS      VSS      rsil w=2u l=8u b=0
XRe7     remit    VSS      VSS      rsil w=2u l=8u b=0
XRe8     remit    VSS      VSS      rsil w=2u l=8u b=0

* sense resistor, 3 rsil units at 2 mA each
XRs1     VCC      VCCL     VSS      rsil w=2u l=8u b=0
XRs2     VCC      VCCL     VSS      rsil w=2u l=8u b=0
XRs3     VCC      VCCL     VSS      rsil w=2u l=8u b=0

* rail decoupling, 1.36 pF
XCd      VCCL     VSS      cap_cmim w=30u l=30u

* A disabled branch leaves the replica node floating, so this long PMOS
* feeds it about 0.5 uA while EN is low. The stage then idles near 4 uA,
* which keeps the npn13G2 self-heating network out of its zero-current stall.
XMk      IB       EN       VCC      VCC      sg13_lv_pmos w=0.15u l=10u ng=1
+        ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

.ends gstage
