* One comparator slice
.subckt slice VS TK TDN TUP B0 B1 B2 B3 B4 B5 CAL SEL PH1 PH1B PH1E PH1EB PH2 PH2B LAT C VDD VSS
xfg VS TK fg out1 CAL SEL PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS fgstage
xtrim fg TK TDN TUP B0 B1 B2 B3 B4 B5 PH1 PH1B PH2 PH2B VDD VSS trimdac
xgain out1 out2 VDD VSS gainstage
* out1 rises above out2 when the input is above the threshold
xlatch out1 out2 LAT C VDD VSS latch
.ends slice
