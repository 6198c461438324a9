*-------------------------------------------------------------------------------
* ncore.spice  noise stages 1 to 3 with their mirrors
*-------------------------------------------------------------------------------
.subckt ncore B1 B2 B3 C1 C2 C3 E1 E2 E3 VCC1 VCC2 VCC3 IB1 IB2 IB3
+ EN1 EN2 EN3 VCC VSS

*-------------------------------------------------------------------------------
* stage 1
*-------------------------------------------------------------------------------
* coupling cap, 95 fF: Q-10 feed resistance 0.93 ohm
XCc1     B1       base1    cap_cmim w=7.9u l=7.9u

* amplifier, four Nx = 2 instances: 8 stripes, 0.5 mA/Nx at 4.0 mA
XQ11     C1       base1    E1       VSS      npn13G2 Nx=2
XQ12     C1       base1    E1       VSS      npn13G2 Nx=2
XQ13     C1       base1    E1       VSS      npn13G2 Nx=2
XQ14     C1       base1    E1       VSS      npn13G2 Nx=2

* base feed, one rppd unit (R_B)
XRb1     base1    IB1      VSS      rppd w=0.5u l=2u b=0

* Replica of four separate Nx = 1 instances at 0.125 mA each, a quarter of the
* stage's density (m = 4). The layout interleaves them with XQ11 to XQ14.
XQr11    IB1      rbase1   remit11  VSS      npn13G2 Nx=1
XQr12    IB1      rbase1   remit12  VSS      npn13G2 Nx=1
XQr13    IB1      rbase1   remit13  VSS      npn13G2 Nx=1
XQr14    IB1      rbase1   remit14  VSS      npn13G2 Nx=1

* Each replica emitter carries (m - 1) R_E = 86 ohm in rhigh, which follows the
* stage's own emitter resistance over corners and temperature, and the Vt ln m
* share in rsil, whose temperature coefficient is close to PTAT.
XRh11    remit11  rdeg11   VSS      rhigh w=16u l=0.9u b=0
XRd11    rdeg11   VSS      VSS      rsil w=0.5u l=21.3u b=0
XRh12    remit12  rdeg12   VSS      rhigh w=16u l=0.9u b=0
XRd12    rdeg12   VSS      VSS      rsil w=0.5u l=21.3u b=0
XRh13    remit13  rdeg13   VSS      rhigh w=16u l=0.9u b=0
XRd13    rdeg13   VSS      VSS      rsil w=0.5u l=21.3u b=0
XRh14    remit14  rdeg14   VSS      rhigh w=16u l=0.9u b=0
XRd14    rdeg14   VSS      VSS      rsil w=0.5u l=21.3u b=0

* replica base feed, 8 R_B in series
XRf11    IB1        rfeed11    VSS      rppd w=0.5u l=2u b=0
XRf12    rfeed11    rfeed12    VSS      rppd w=0.5u l=2u b=0
XRf13    rfeed12    rfeed13    VSS      rppd w=0.5u l=2u b=0
XRf14    rfeed13    rfeed14    VSS      rppd w=0.5u l=2u b=0
XRf15    rfeed14    rfeed15    VSS      rppd w=0.5u l=2u b=0
XRf16    rfeed15    rfeed16    VSS      rppd w=0.5u l=2u b=0
XRf17    rfeed16    rfeed17    VSS      rppd w=0.5u l=2u b=0
XRf18    rfeed17    rbase1     VSS      rppd w=0.5u l=2u b=0

* sense resistor, 2 rsil units at 2 mA each
XRs11    VCC      VCC1     VSS      rsil w=2u l=8u b=0
XRs12    VCC      VCC1     VSS      rsil w=2u l=8u b=0

* rail decoupling, 1.36 pF
XCd1     VCC1     VSS      cap_cmim w=30u l=30u

* A disabled branch leaves the replica node floating, so this long PMOS
* feeds it about 0.5 uA while EN is low. The stage then idles near 1 uA,
* which keeps the npn13G2 self-heating network out of its zero-current stall.
XMk1     IB1      EN1      VCC      VCC      sg13_lv_pmos w=0.15u l=10u ng=1
+        ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

*-------------------------------------------------------------------------------
* stage 2
*-------------------------------------------------------------------------------
* coupling cap, 603 fF: Q-10 feed resistance 0.15 ohm
XCc2     B2       base2    cap_cmim w=20.0u l=20.0u

* amplifier, four Nx = 2 instances: 8 stripes, 0.5 mA/Nx at 4.0 mA
XQ21     C2       base2    E2       VSS      npn13G2 Nx=2
XQ22     C2       base2    E2       VSS      npn13G2 Nx=2
XQ23     C2       base2    E2       VSS      npn13G2 Nx=2
XQ24     C2       base2    E2       VSS      npn13G2 Nx=2

* base feed, one rppd unit (R_B)
XRb2     base2    IB2      VSS      rppd w=0.5u l=2u b=0

* Replica of four separate Nx = 1 instances at 0.125 mA each, a quarter of the
* stage's density (m = 4). The layout interleaves them with XQ21 to XQ24.
XQr21    IB2      rbase2   remit21  VSS      npn13G2 Nx=1
XQr22    IB2      rbase2   remit22  VSS      npn13G2 Nx=1
XQr23    IB2      rbase2   remit23  VSS      npn13G2 Nx=1
XQr24    IB2      rbase2   remit24  VSS      npn13G2 Nx=1

* Each replica emitter carries (m - 1) R_E = 86 ohm in rhigh, which follows the
* stage's own emitter resistance over corners and temperature, and the Vt ln m
* share in rsil, whose temperature coefficient is close to PTAT.
XRh21    remit21  rdeg21   VSS      rhigh w=16u l=0.9u b=0
XRd21    rdeg21   VSS      VSS      rsil w=0.5u l=21.3u b=0
XRh22    remit22  rdeg22   VSS      rhigh w=16u l=0.9u b=0
XRd22    rdeg22   VSS      VSS      rsil w=0.5u l=21.3u b=0
XRh23    remit23  rdeg23   VSS      rhigh w=16u l=0.9u b=0
XRd23    rdeg23   VSS      VSS      rsil w=0.5u l=21.3u b=0
XRh24    remit24  rdeg24   VSS      rhigh w=16u l=0.9u b=0
XRd24    rdeg24   VSS      VSS      rsil w=0.5u l=21.3u b=0

* replica base feed, 8 R_B in series
XRf21    IB2        rfeed21    VSS      rppd w=0.5u l=2u b=0
XRf22    rfeed21    rfeed22    VSS      rppd w=0.5u l=2u b=0
XRf23    rfeed22    rfeed23    VSS      rppd w=0.5u l=2u b=0
XRf24    rfeed23    rfeed24    VSS      rppd w=0.5u l=2u b=0
XRf25    rfeed24    rfeed25    VSS      rppd w=0.5u l=2u b=0
XRf26    rfeed25    rfeed26    VSS      rppd w=0.5u l=2u b=0
XRf27    rfeed26    rfeed27    VSS      rppd w=0.5u l=2u b=0
XRf28    rfeed27    rbase2     VSS      rppd w=0.5u l=2u b=0

* sense resistor, 2 rsil units at 2 mA each
XRs21    VCC      VCC2     VSS      rsil w=2u l=8u b=0
XRs22    VCC      VCC2     VSS      rsil w=2u l=8u b=0

* rail decoupling, 1.36 pF
XCd2     VCC2     VSS      cap_cmim w=30u l=30u

* keep-alive while disabled
XMk2     IB2      EN2      VCC      VCC      sg13_lv_pmos w=0.15u l=10u ng=1
+        ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

*-------------------------------------------------------------------------------
* stage 3
*-------------------------------------------------------------------------------
* coupling cap, 562 fF: Q-10 feed resistance 0.16 ohm
XCc3     B3       base3    cap_cmim w=19.3u l=19.3u

* amplifier, four Nx = 2 instances: 8 stripes, 0.5 mA/Nx at 4.0 mA
XQ31     C3       base3    E3       VSS      npn13G2 Nx=2
XQ32     C3       base3    E3       VSS      npn13G2 Nx=2
XQ33     C3       base3    E3       VSS      npn13G2 Nx=2
XQ34     C3       base3    E3       VSS      npn13G2 Nx=2

* base feed, one rppd unit (R_B)
XRb3     base3    IB3      VSS      rppd w=0.5u l=2u b=0

* Replica of four separate Nx = 1 instances at 0.125 mA each, a quarter of the
* stage's density (m = 4). The layout interleaves them with XQ31 to XQ34.
XQr31    IB3      rbase3   remit31  VSS      npn13G2 Nx=1
XQr32    IB3      rbase3   remit32  VSS      npn13G2 Nx=1
XQr33    IB3      rbase3   remit33  VSS      npn13G2 Nx=1
XQr34    IB3      rbase3   remit34  VSS      npn13G2 Nx=1

* Each replica emitter carries (m - 1) R_E = 86 ohm in rhigh, which follows the
* stage's own emitter resistance over corners and temperature, and the Vt ln m
* share in rsil, whose temperature coefficient is close to PTAT.
XRh31    remit31  rdeg31   VSS      rhigh w=16u l=0.9u b=0
XRd31    rdeg31   VSS      VSS      rsil w=0.5u l=21.3u b=0
XRh32    remit32  rdeg32   VSS      rhigh w=16u l=0.9u b=0
XRd32    rdeg32   VSS      VSS      rsil w=0.5u l=21.3u b=0
XRh33    remit33  rdeg33   VSS      rhigh w=16u l=0.9u b=0
XRd33    rdeg33   VSS      VSS      rsil w=0.5u l=21.3u b=0
XRh34    remit34  rdeg34   VSS      rhigh w=16u l=0.9u b=0
XRd34    rdeg34   VSS      VSS      rsil w=0.5u l=21.3u b=0

* replica base feed, 8 R_B in series
XRf31    IB3        rfeed31    VSS      rppd w=0.5u l=2u b=0
XRf32    rfeed31    rfeed32    VSS      rppd w=0.5u l=2u b=0
XRf33    rfeed32    rfeed33    VSS      rppd w=0.5u l=2u b=0
XRf34    rfeed33    rfeed34    VSS      rppd w=0.5u l=2u b=0
XRf35    rfeed34    rfeed35    VSS      rppd w=0.5u l=2u b=0
XRf36    rfeed35    rfeed36    VSS      rppd w=0.5u l=2u b=0
XRf37    rfeed36    rfeed37    VSS      rppd w=0.5u l=2u b=0
XRf38    rfeed37    rbase3     VSS      rppd w=0.5u l=2u b=0

* sense resistor, 2 rsil units at 2 mA each
XRs31    VCC      VCC3     VSS      rsil w=2u l=8u b=0
XRs32    VCC      VCC3     VSS      rsil w=2u l=8u b=0

* rail decoupling, 1.36 pF
XCd3     VCC3     VSS      cap_cmim w=30u l=30u

* keep-alive while disabled
XMk3     IB3      EN3      VCC      VCC      sg13_lv_pmos w=0.15u l=10u ng=1
+        ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

.ends ncore
