* Lossy integrator feedback network

* NMOS of 0.15 um length are drawn in fingers of at most 0.74 um: the kit's model bins for wider
* fingers need about twice the Newton iterations at ff and -40 C (doc/design_notes.md).

.subckt lossy_feedback VDD VSS PH1E PH1D PH2E PH2D SUMP SUMN OUTP OUTN VCM VCMI

* integrating capacitor, SUMN to OUTP: 97 units and a trim of 0.297 unit give Cd/CI = 0.1850
* units of the Cd size keep the ratio across the MIM edge-bias corners
XCIP1 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP3 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP4 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP5 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP6 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP7 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP8 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP9 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP10 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP11 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP12 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP13 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP14 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP15 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP16 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP17 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP18 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP19 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP20 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP21 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP22 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP23 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP24 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP25 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP26 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP27 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP28 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP29 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP30 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP31 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP32 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP33 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP34 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP35 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP36 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP37 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP38 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP39 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP40 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP41 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP42 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP43 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP44 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP45 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP46 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP47 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP48 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP49 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP50 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP51 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP52 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP53 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP54 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP55 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP56 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP57 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP58 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP59 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP60 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP61 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP62 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP63 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP64 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP65 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP66 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP67 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP68 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP69 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP70 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP71 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP72 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP73 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP74 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP75 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP76 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP77 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP78 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP79 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP80 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP81 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP82 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP83 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP84 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP85 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP86 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP87 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP88 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP89 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP90 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP91 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP92 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP93 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP94 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP95 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP96 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIP97 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIPT SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
* estimated bottom-plate parasitic, 5 % of CI
CPIP OUTP VSS 1.216p

* integrating capacitor, SUMP to OUTN: 97 units and a trim of 0.297 unit give Cd/CI = 0.1850
XCIN1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN2 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN3 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN4 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN5 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN6 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN7 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN8 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN9 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN10 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN11 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN12 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN13 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN14 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN15 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN16 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN17 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN18 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN19 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN20 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN21 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN22 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN23 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN24 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN25 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN26 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN27 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN28 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN29 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN30 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN31 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN32 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN33 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN34 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN35 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN36 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN37 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN38 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN39 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN40 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN41 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN42 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN43 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN44 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN45 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN46 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN47 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN48 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN49 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN50 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN51 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN52 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN53 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN54 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN55 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN56 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN57 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN58 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN59 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN60 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN61 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN62 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN63 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN64 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN65 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN66 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN67 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN68 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN69 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN70 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN71 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN72 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN73 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN74 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN75 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN76 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN77 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN78 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN79 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN80 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN81 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN82 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN83 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN84 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN85 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN86 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN87 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN88 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN89 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN90 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN91 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN92 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN93 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN94 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN95 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN96 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCIN97 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCINT SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
* estimated bottom-plate parasitic, 5 % of CI
CPIN OUTN VSS 1.216p

* damping capacitor, 18 units, plate B on top
XCDP1 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP2 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP3 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP4 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP5 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP6 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP7 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP8 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP9 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP10 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP11 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP12 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP13 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP14 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP15 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP16 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP17 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDP18 DBP DAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* estimated bottom-plate parasitic, 5 % of Cd
CPDP DAP VSS 0.225p
* estimated wire load
CWBP DBP VSS 20f

* plate A: OUTP in phase 1, VCM in phase 2
* Connect Cd to the output through a weak 1/0.3 um switch, so that the OTA input stays linear
* while Cd loads the output. A 6/0.15 um switch left HD3 of the cycle-mean output at -73 dBc.
XSAP1 VDD VSS PH1D OUTP DAP bootstrap_switch wsw=1 lsw=0.3 wcb=11
XSAP2 VDD VSS PH2D VCM DAP bootstrap_switch wsw=6 wcb=11 $ 6 um keeps the dump tau under 3 ns
* plate B: VCMI in phase 1, SUMP in phase 2; 8 um lvt for drive at 0.71 V at ss_cold
XSBP1 DBP PH1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=11 ad=1.2655 as=1.2655 pd=12.2073 ps=12.2073
XSBP2 DBP PH2E SUMP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=11 ad=1.2655 as=1.2655 pd=12.2073 ps=12.2073

* damping capacitor, 18 units, plate B on top
XCDN1 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN2 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN3 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN4 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN5 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN6 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN7 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN8 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN9 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN10 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN11 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN12 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN13 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN14 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN15 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN16 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN17 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCDN18 DBN DAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* estimated bottom-plate parasitic, 5 % of Cd
CPDN DAN VSS 0.225p
* estimated wire load
CWBN DBN VSS 20f

* plate A: OUTN in phase 1 through the weak switch of the P side, VCM in phase 2
XSAN1 VDD VSS PH1D OUTN DAN bootstrap_switch wsw=1 lsw=0.3 wcb=11
XSAN2 VDD VSS PH2D VCM DAN bootstrap_switch wsw=6 wcb=11 $ 6 um keeps the dump tau under 3 ns
* plate B: VCMI in phase 1, SUMN in phase 2; 8 um lvt for drive at 0.71 V at ss_cold
XSBN1 DBN PH1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=11 ad=1.2655 as=1.2655 pd=12.2073 ps=12.2073
XSBN2 DBN PH2E SUMN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=11 ad=1.2655 as=1.2655 pd=12.2073 ps=12.2073

.ends lossy_feedback

