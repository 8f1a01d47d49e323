* housebias: switched-capacitor gain-of-2 stage, top cell

* The OTA's inputs are crossed: in hb_ota a rise of INN lowers OUTP, so SP drives INN and the
* loop through Cf is negative.
.subckt housebias INP INN OUTP OUTN VCM VREF CLK CLKB SPD1 SPD0 VDDA VSST VDD VSS
* phases
xnov CLK P1 P1B P1E P1EB P2 P2B VDD VSS hb_nov
xnovb CLKB PB1 PB1B PB1E PB1EB PB2 PB2B VDD VSS hb_nov

* bias
xref VREF PB1 PB1B PB2 PB2B SPD1 SPD0 IREF VDD VSS hb_scref
xbias IREF VBT VBN VBP VBPL VCMI VDD VSS hb_cbias

* amplifier and common-mode loop
xota SN SP OUTP OUTN VCMFB VBT VBN VBP VDDA VSST VSS hb_ota
xcmfb OUTP OUTN VCM VBPL VCMFB P1 P1B P2 P2B VDD VSS hb_cmfb

* switch network
xsw INP INN SP SN OUTP OUTN VCM VCMI P1 P1B P1E P1EB P2 P2B VDD VSS hb_switches

* wire estimates
CWSP SP VSS 5f $ estimate: 50 um of metal 2 from the capacitors to the OTA's gates at 0.1 fF/um
CWSN SN VSS 5f $ estimate: as CWSP
CWOUTP OUTP VSS 15f $ estimate: 150 um of metal 2 joining the OTA, the CMFB, two switches and the pin
CWOUTN OUTN VSS 15f $ estimate: as CWOUTP
CWVCMFB VCMFB VSS 8f $ estimate: 80 um of metal 2 from the CMFB to the load gates
CWVBT VBT VSS 10f $ estimate: 100 um of metal 2 for each bias line from hb_cbias to hb_ota
CWVBN VBN VSS 10f $ estimate: as CWVBT
CWVBP VBP VSS 10f $ estimate: as CWVBT
CWVBPL VBPL VSS 10f $ estimate: 100 um of metal 2 from hb_cbias to the CMFB
CWVCMI VCMI VSS 10f $ estimate: 100 um of metal 2 from hb_cbias to the summing-node switches
CWIREF IREF VSS 10f $ estimate: 100 um of metal 2 from the reference to hb_cbias
CWP1 P1 VSS 20f $ estimate: 200 um of metal 1 and 2 from hb_nov to eight switches and the CMFB
CWP1B P1B VSS 20f $ estimate: as CWP1
CWP1E P1E VSS 10f $ estimate: 100 um to the two summing-node switches
CWP1EB P1EB VSS 10f $ estimate: as CWP1E
CWP2 P2 VSS 15f $ estimate: 150 um to four switches and the CMFB
CWP2B P2B VSS 15f $ estimate: as CWP2
CWPB1 PB1 VSS 10f $ estimate: 100 um from the bias clock's hb_nov to the reference's arms
CWPB2 PB2 VSS 10f $ estimate: as CWPB1
.ends housebias
