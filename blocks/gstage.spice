*-------------------------------------------------------------------------------
* gstage.spice  gain stage with its replica mirror
*-------------------------------------------------------------------------------
.subckt gstage B C E VCCL IB EN VCC VSS

* coupling cap, 621 fF: Q-10 feed resistance 0.14 ohm
XCc      B        base     cap_cmim w=20.3u l=20.3u

* amplifier, three Nx = 1 instances: 2.0 mA/Nx at 6.0 mA, near peak Gmax
XQ1      C        base     E        VSS      npn13G2 Nx=1
XQ2      C        base     E        VSS      npn13G2 Nx=1
XQ3      C        base     E        VSS      npn13G2 Nx=1

* wire-load estimates, base and collector runs to three instances
Cwb      base     VSS      3f
Cwc      C        VSS      3f

* base feed, one rppd unit (R_B)
XRb      base     IB       VSS      rppd w=0.5u l=2u b=0

* replica, one Nx = 1 instance at 0.75 mA: 1/8 of the current, 3/8 of the density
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

* The replica runs below the stage's density, so its emitter carries 2.875
* rsil units (92.6 ohm, 68 mV) instead of 8 x 0.5 ohm. The drop covers
* Vt ln(8/3), the stage's emitter return and the stage's larger internal
* ohmic drops at 2 mA/Nx, and it was tuned for 6.0 mA at tt.
XRe1     remit    rdeg1    VSS      rsil w=2u l=8u b=0
XRe2     rdeg1    rdeg2    VSS      rsil w=2u l=8u b=0
XRe3     rdeg2    VSS      VSS      rsil w=2u l=8u b=0
XRe4     rdeg2    rdeg3    VSS      rsil w=2u l=8u b=0
XRe5     rdeg3    rdeg4    VSS      rsil w=2u l=8u b=0
XRe6     rdeg4    rdeg5    VSS      rsil w=2u l=8u b=0
XRe7     rdeg5    rdeg6    VSS      rsil w=2u l=8u b=0
XRe8     rdeg6    rdeg7    VSS      rsil w=2u l=8u b=0
XRe9     rdeg7    rdeg8    VSS      rsil w=2u l=8u b=0
XRe10    rdeg8    VSS      VSS      rsil w=2u l=8u b=0

* sense resistor, 3 rsil units at 2 mA each
XRs1     VCC      VCCL     VSS      rsil w=2u l=8u b=0
XRs2     VCC      VCCL     VSS      rsil w=2u l=8u b=0
XRs3     VCC      VCCL     VSS      rsil w=2u l=8u b=0

* rail decoupling, 1.36 pF
XCd      VCCL     VSS      cap_cmim w=30u l=30u

* A disabled branch leaves the replica node floating, so this long PMOS
* feeds it about 0.5 uA while EN is low. The stage then idles near 2 uA,
* which keeps the npn13G2 self-heating network out of its zero-current stall.
XMk      IB       EN       VCC      VCC      sg13_lv_pmos w=0.15u l=10u ng=1
+        ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

.ends gstage
