* written by cells/wl_load.py; edit the script, not this file
.subckt wl_load WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* 15 columns hang 30 pass gates on each word line, half of them beside a low storage node. Per line, one
* NMOS of 15 gates' width held at VSS stands for those (its channel inverts as theirs does), one held at
* VDD for the gates beside a high node. Against 15 real cells this pair takes 7 to 11% more charge per
* word-line rise than the gates do at the five corners, and a single 30-gate device at VDD 7 to 10% less.
* wire: the drawn column extracts 1.59 fF on each word line, so 15 columns carry 23.9 fF

XLOW0 VSS WL0 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH0 VDD WL0 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE0 WL0 VSS 23.9f

XLOW1 VSS WL1 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH1 VDD WL1 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE1 WL1 VSS 23.9f

XLOW2 VSS WL2 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH2 VDD WL2 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE2 WL2 VSS 23.9f

XLOW3 VSS WL3 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH3 VDD WL3 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE3 WL3 VSS 23.9f

XLOW4 VSS WL4 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH4 VDD WL4 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE4 WL4 VSS 23.9f

XLOW5 VSS WL5 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH5 VDD WL5 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE5 WL5 VSS 23.9f

XLOW6 VSS WL6 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH6 VDD WL6 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE6 WL6 VSS 23.9f

XLOW7 VSS WL7 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH7 VDD WL7 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE7 WL7 VSS 23.9f

XLOW8 VSS WL8 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH8 VDD WL8 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE8 WL8 VSS 23.9f

XLOW9 VSS WL9 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH9 VDD WL9 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE9 WL9 VSS 23.9f

XLOW10 VSS WL10 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH10 VDD WL10 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE10 WL10 VSS 23.9f

XLOW11 VSS WL11 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH11 VDD WL11 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE11 WL11 VSS 23.9f

XLOW12 VSS WL12 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH12 VDD WL12 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE12 WL12 VSS 23.9f

XLOW13 VSS WL13 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH13 VDD WL13 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE13 WL13 VSS 23.9f

XLOW14 VSS WL14 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH14 VDD WL14 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE14 WL14 VSS 23.9f

XLOW15 VSS WL15 VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XHIGH15 VDD WL15 VDD VSS sg13_lv_nmos w=3.00u l=0.13u
CWIRE15 WL15 VSS 23.9f

.ends wl_load
