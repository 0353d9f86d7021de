* Comparator bank
* VSEN(k) enables slice k's VS switch; the controller clears it while another comparator
* calibrates.
.subckt bank VDD VSS VS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74 TRIM75 TRIM76 TRIM77 TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83 TRIM84 TRIM85 TRIM86 TRIM87 TRIM88 TRIM89 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6 TRIMN7 TRIMN8 TRIMN9 TRIMN10 TRIMN11 TRIMN12 TRIMN13 TRIMN14 TRIMN15 TRIMN16 TRIMN17 TRIMN18 TRIMN19 TRIMN20 TRIMN21 TRIMN22 TRIMN23 TRIMN24 TRIMN25 TRIMN26 TRIMN27 TRIMN28 TRIMN29 TRIMN30 TRIMN31 TRIMN32 TRIMN33 TRIMN34 TRIMN35 TRIMN36 TRIMN37 TRIMN38 TRIMN39 TRIMN40 TRIMN41 TRIMN42 TRIMN43 TRIMN44 TRIMN45 TRIMN46 TRIMN47 TRIMN48 TRIMN49 TRIMN50 TRIMN51 TRIMN52 TRIMN53 TRIMN54 TRIMN55 TRIMN56 TRIMN57 TRIMN58 TRIMN59 TRIMN60 TRIMN61 TRIMN62 TRIMN63 TRIMN64 TRIMN65 TRIMN66 TRIMN67 TRIMN68 TRIMN69 TRIMN70 TRIMN71 TRIMN72 TRIMN73 TRIMN74 TRIMN75 TRIMN76 TRIMN77 TRIMN78 TRIMN79 TRIMN80 TRIMN81 TRIMN82 TRIMN83 TRIMN84 TRIMN85 TRIMN86 TRIMN87 TRIMN88 TRIMN89 VSEN1 VSEN2 VSEN3 VSEN4 VSEN5 VSEN6 VSEN7 VSEN8 VSEN9 VSEN10 VSEN11 VSEN12 VSEN13 VSEN14 VSEN15 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
xs1 VS T1 T0 T2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 VSEN1 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C1 VDD VSS slice
xs2 VS T2 T1 T3 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIMN6 TRIMN7 TRIMN8 TRIMN9 TRIMN10 TRIMN11 VSEN2 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C2 VDD VSS slice
xs3 VS T3 T2 T4 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIMN12 TRIMN13 TRIMN14 TRIMN15 TRIMN16 TRIMN17 VSEN3 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C3 VDD VSS slice
xs4 VS T4 T3 T5 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIMN18 TRIMN19 TRIMN20 TRIMN21 TRIMN22 TRIMN23 VSEN4 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C4 VDD VSS slice
xs5 VS T5 T4 T6 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIMN24 TRIMN25 TRIMN26 TRIMN27 TRIMN28 TRIMN29 VSEN5 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C5 VDD VSS slice
xs6 VS T6 T5 T7 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIMN30 TRIMN31 TRIMN32 TRIMN33 TRIMN34 TRIMN35 VSEN6 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C6 VDD VSS slice
xs7 VS T7 T6 T8 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIMN36 TRIMN37 TRIMN38 TRIMN39 TRIMN40 TRIMN41 VSEN7 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C7 VDD VSS slice
xs8 VS T8 T7 T9 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIMN42 TRIMN43 TRIMN44 TRIMN45 TRIMN46 TRIMN47 VSEN8 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C8 VDD VSS slice
xs9 VS T9 T8 T10 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIMN48 TRIMN49 TRIMN50 TRIMN51 TRIMN52 TRIMN53 VSEN9 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C9 VDD VSS slice
xs10 VS T10 T9 T11 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIMN54 TRIMN55 TRIMN56 TRIMN57 TRIMN58 TRIMN59 VSEN10 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C10 VDD VSS slice
xs11 VS T11 T10 T12 TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIMN60 TRIMN61 TRIMN62 TRIMN63 TRIMN64 TRIMN65 VSEN11 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C11 VDD VSS slice
xs12 VS T12 T11 T13 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIMN66 TRIMN67 TRIMN68 TRIMN69 TRIMN70 TRIMN71 VSEN12 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C12 VDD VSS slice
xs13 VS T13 T12 T14 TRIM72 TRIM73 TRIM74 TRIM75 TRIM76 TRIM77 TRIMN72 TRIMN73 TRIMN74 TRIMN75 TRIMN76 TRIMN77 VSEN13 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C13 VDD VSS slice
xs14 VS T14 T13 T15 TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83 TRIMN78 TRIMN79 TRIMN80 TRIMN81 TRIMN82 TRIMN83 VSEN14 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C14 VDD VSS slice
xs15 VS T15 T14 T16 TRIM84 TRIM85 TRIM86 TRIM87 TRIM88 TRIM89 TRIMN84 TRIMN85 TRIMN86 TRIMN87 TRIMN88 TRIMN89 VSEN15 PH1 PH1B PH1E PH1EB PH2 PH2B PH2L PH2LB LAT C15 VDD VSS slice
.ends bank
