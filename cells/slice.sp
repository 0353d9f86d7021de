* One comparator slice
.subckt slice VS TK TDN TUP B0 B1 B2 B3 B4 B5 BN0 BN1 BN2 BN3 BN4 BN5 VSEN PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C VDD VSS
xfg VS TK fg out1 VSEN PH1E PH1EB PH2 PH2B VDD VSS fgstage
xtrim fg TK TDN TUP B0 B1 B2 B3 B4 B5 BN0 BN1 BN2 BN3 BN4 BN5 PH1 PH1B PH2 PH2B VDD VSS trimdac
xgain out1 inp inn VSS gainstage

* out1 and inp rise when VS is above the threshold
xlatch inp inn LAT PH1E C VDD VSS latch
.ends slice
