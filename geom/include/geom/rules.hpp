#pragma once

// Rule values in nm, named after the kit's rules in SG13G2 Layout Rules, sections 5.1 to 5.20.
// The values match the kit's KLayout deck (rule_decks/sg13g2_tech_default.json).
namespace geom::rules {

constexpr int grid = 5;  // manufacturing grid

// NWELL (5.1)
constexpr int NW_a = 620;  // width
constexpr int NW_b = 620;  // space, same net
constexpr int NW_c = 310;  // enclosure of P+Activ
constexpr int NW_d = 310;  // space to external N+Activ
constexpr int NW_e = 240;  // enclosure of NWell tie
constexpr int NW_f = 240;  // space to substrate tie

// ACTIV (5.5)
constexpr int Act_a = 150;  // width
constexpr int Act_b = 210;  // space or notch
constexpr int Act_c = 230;  // drain/source extension past GatPoly
constexpr long Act_d = 122000;  // area, nm2
constexpr long Act_e = 150000;  // enclosed area, nm2

// GATPOLY (5.8)
constexpr int Gat_a = 130;  // width, 1.2 V channel length
constexpr int Gat_b = 180;  // space or notch
constexpr int Gat_c = 180;  // end cap past Activ
constexpr int Gat_d = 70;   // space to Activ
constexpr long Gat_e = 90000;  // area, nm2

// PSD (5.10)
constexpr int pSD_a = 310;  // width
constexpr int pSD_b = 310;  // space or notch
constexpr int pSD_c = 180;  // enclosure of P+Activ in NWell
constexpr int pSD_c1 = 30;  // enclosure of P+Activ in PWell
constexpr int pSD_d = 180;  // space to N+Activ in PWell
constexpr int pSD_d1 = 30;  // space to N+Activ in NWell
constexpr int pSD_i = 300;  // enclosure of PFET gate
constexpr int pSD_j = 300;  // space to NFET gate
constexpr long pSD_k = 250000;  // area, nm2

// CONT (5.14)
constexpr int Cnt_a = 160;  // width, exact
constexpr int Cnt_b = 180;  // space
constexpr int Cnt_c = 70;   // Activ enclosure
constexpr int Cnt_d = 70;   // GatPoly enclosure
constexpr int Cnt_e = 140;  // Cont on GatPoly to Activ
constexpr int Cnt_f = 110;  // Cont on Activ to GatPoly
constexpr int Cnt_g1 = 90;  // pSD space to Cont on nSD-Activ
constexpr int Cnt_g2 = 90;  // pSD overlap of Cont on pSD-Activ

// METAL1 (5.16)
constexpr int M1_a = 160;   // width
constexpr int M1_b = 180;   // space or notch
constexpr int M1_c = 0;     // enclosure of Cont
constexpr int M1_c1 = 50;   // end-cap enclosure of Cont
constexpr long M1_d = 90000;  // area, nm2

// METAL2 TO METAL4 (5.17)
constexpr int Mn_a = 200;   // width
constexpr int Mn_b = 210;   // space or notch
constexpr int Mn_c1 = 50;   // end-cap enclosure of the via below (M2.c1 in docs/extra_rules.md)
constexpr int Mn_e = 240;   // space beside a line wider than 390 over a run of 1000
constexpr long Mn_d = 144000;  // area, nm2

// VIA1 (5.19)
constexpr int V1_a = 190;   // width, exact
constexpr int V1_b = 220;   // space
constexpr int V1_c = 10;    // Metal1 enclosure
constexpr int V1_c1 = 50;   // Metal1 end-cap enclosure

// VIA2, VIA3 (5.20)
constexpr int Vn_a = 190;   // width, exact
constexpr int Vn_b = 220;   // space
constexpr int Vn_c = 5;     // metal enclosure
constexpr int Vn_c1 = 50;   // metal end-cap enclosure

}  // namespace geom::rules
