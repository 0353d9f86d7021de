* Converter core
.subckt core VDD VSS AIN REFH REFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 M1 M2 M3 M4 M5
+ M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13
+ TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41
+ TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55
+ TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69
+ TRIM70 TRIM71 TRIM72 TRIM73 TRIM74 TRIM75 TRIM76 TRIM77 TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83
+ TRIM84 TRIM85 TRIM86 TRIM87 TRIM88 TRIM89 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6 TRIMN7
+ TRIMN8 TRIMN9 TRIMN10 TRIMN11 TRIMN12 TRIMN13 TRIMN14 TRIMN15 TRIMN16 TRIMN17 TRIMN18 TRIMN19
+ TRIMN20 TRIMN21 TRIMN22 TRIMN23 TRIMN24 TRIMN25 TRIMN26 TRIMN27 TRIMN28 TRIMN29 TRIMN30 TRIMN31
+ TRIMN32 TRIMN33 TRIMN34 TRIMN35 TRIMN36 TRIMN37 TRIMN38 TRIMN39 TRIMN40 TRIMN41 TRIMN42 TRIMN43
+ TRIMN44 TRIMN45 TRIMN46 TRIMN47 TRIMN48 TRIMN49 TRIMN50 TRIMN51 TRIMN52 TRIMN53 TRIMN54 TRIMN55
+ TRIMN56 TRIMN57 TRIMN58 TRIMN59 TRIMN60 TRIMN61 TRIMN62 TRIMN63 TRIMN64 TRIMN65 TRIMN66 TRIMN67
+ TRIMN68 TRIMN69 TRIMN70 TRIMN71 TRIMN72 TRIMN73 TRIMN74 TRIMN75 TRIMN76 TRIMN77 TRIMN78 TRIMN79
+ TRIMN80 TRIMN81 TRIMN82 TRIMN83 TRIMN84 TRIMN85 TRIMN86 TRIMN87 TRIMN88 TRIMN89 SEL1 SEL2 SEL3
+ SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VSEN1 VSEN2 VSEN3 VSEN4 VSEN5
+ VSEN6 VSEN7 VSEN8 VSEN9 VSEN10 VSEN11 VSEN12 VSEN13 VSEN14 VSEN15 CAL CTLDONE C1 C2 C3 C4 C5 C6 C7
+ C8 C9 C10 C11 C12 C13 C14 C15
* The mux takes its taps on pins of their own (M1 to M15), which the macro ties to the
* ladder taps, so that a bench can offset the calibration input alone.

* CAL and CTLDONE, which have fanout, enter through kit buffers; SEL(k) drives one NAND of
* the mux and VSEN(k) one NAND in slice k
xcal calbuf CAL VDD VSS sg13g2_buf_2
xdone DONE CTLDONE VDD VSS sg13g2_buf_2

xsampler AIN M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 vs calbuf SEL1 SEL2 SEL3 SEL4 SEL5
+ SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 ph1 ph1b ph2 ph2b VDD VSS sampler
xclkgen CLK RST_N ph1e ph1eb ph1 ph1b ph2 ph2b ph2l ph2lb lat VDD VSS clkgen
xbank VDD VSS vs REFL t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 REFH TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17
+ TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31
+ TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45
+ TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59
+ TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73
+ TRIM74 TRIM75 TRIM76 TRIM77 TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83 TRIM84 TRIM85 TRIM86 TRIM87
+ TRIM88 TRIM89 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4 TRIMN5 TRIMN6 TRIMN7 TRIMN8 TRIMN9 TRIMN10
+ TRIMN11 TRIMN12 TRIMN13 TRIMN14 TRIMN15 TRIMN16 TRIMN17 TRIMN18 TRIMN19 TRIMN20 TRIMN21 TRIMN22
+ TRIMN23 TRIMN24 TRIMN25 TRIMN26 TRIMN27 TRIMN28 TRIMN29 TRIMN30 TRIMN31 TRIMN32 TRIMN33 TRIMN34
+ TRIMN35 TRIMN36 TRIMN37 TRIMN38 TRIMN39 TRIMN40 TRIMN41 TRIMN42 TRIMN43 TRIMN44 TRIMN45 TRIMN46
+ TRIMN47 TRIMN48 TRIMN49 TRIMN50 TRIMN51 TRIMN52 TRIMN53 TRIMN54 TRIMN55 TRIMN56 TRIMN57 TRIMN58
+ TRIMN59 TRIMN60 TRIMN61 TRIMN62 TRIMN63 TRIMN64 TRIMN65 TRIMN66 TRIMN67 TRIMN68 TRIMN69 TRIMN70
+ TRIMN71 TRIMN72 TRIMN73 TRIMN74 TRIMN75 TRIMN76 TRIMN77 TRIMN78 TRIMN79 TRIMN80 TRIMN81 TRIMN82
+ TRIMN83 TRIMN84 TRIMN85 TRIMN86 TRIMN87 TRIMN88 TRIMN89 VSEN1 VSEN2 VSEN3 VSEN4 VSEN5 VSEN6 VSEN7
+ VSEN8 VSEN9 VSEN10 VSEN11 VSEN12 VSEN13 VSEN14 VSEN15 ph1 ph1b ph1e ph1eb ph2 ph2b ph2l ph2lb lat
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 bank
xoutreg c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ D10 D11 D12 D13 D14 VDD VSS outreg
.ends core
