# Expected netlists of the extraction tests, per cell and variant.
# Written from a first run of iris_pincap.netlist.extract on sky130A.
# tests/test_extract.py checks the ports against the kit's SPICE and the
# device counts of the three variants against each other.

[clkbuf_8]
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]

[clkbuf_8.full]
devices = 20
nets = ["A", "VGND", "VNB", "VPB", "VPWR", "X", "a_110_47#"]

[clkbuf_8.device]
devices = 20
nets = ["A", "VGND", "VNB", "VPB", "VPWR", "X", "a_110_47#"]

[clkbuf_8.plain]
devices = 20
nets = ["A", "VGND", "VNB", "VPB", "VPWR", "X", "a_110_47#"]

[mux2i_1]
ports = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]

[mux2i_1.full]
devices = 10
nets = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y", "a_193_47#", "a_204_297#", "a_27_297#", "a_27_47#", "a_283_205#"]

[mux2i_1.device]
devices = 10
nets = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y", "a_193_47#", "a_204_297#", "a_27_297#", "a_27_47#", "a_283_205#"]

[mux2i_1.plain]
devices = 10
nets = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y", "a_193_47#", "a_204_297#", "a_27_297#", "a_27_47#", "a_283_205#"]

[ebufn_2]
ports = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]

[ebufn_2.full]
devices = 12
nets = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z", "a_214_47#", "a_27_47#", "a_320_309#", "a_392_47#"]

[ebufn_2.device]
devices = 12
nets = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z", "a_214_47#", "a_27_47#", "a_320_309#", "a_392_47#"]

[ebufn_2.plain]
devices = 12
nets = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z", "a_214_47#", "a_27_47#", "a_320_309#", "a_392_47#"]

[a2bb2o_4]
ports = ["A1_N", "A2_N", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "X"]

[a2bb2o_4.full]
devices = 28
nets = ["A1_N", "A2_N", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "X", "a_109_47#", "a_193_47#", "a_27_297#", "a_415_21#", "a_717_297#"]

[a2bb2o_4.device]
devices = 28
nets = ["A1_N", "A2_N", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "X", "a_109_47#", "a_193_47#", "a_27_297#", "a_415_21#", "a_717_297#"]

[a2bb2o_4.plain]
devices = 28
nets = ["A1_N", "A2_N", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "X", "a_109_47#", "a_193_47#", "a_27_297#", "a_415_21#", "a_717_297#"]

[fa_1]
ports = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]

[fa_1.full]
devices = 28
nets = ["A", "B", "CIN", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR", "a_1091_413#", "a_1091_47#", "a_1163_413#", "a_1163_47#", "a_208_413#", "a_208_47#", "a_382_413#", "a_382_47#", "a_738_413#", "a_738_47#", "a_76_199#", "a_995_47#"]

[fa_1.device]
devices = 28
nets = ["A", "B", "CIN", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR", "a_1091_413#", "a_1091_47#", "a_1163_413#", "a_1163_47#", "a_208_413#", "a_208_47#", "a_382_413#", "a_382_47#", "a_738_413#", "a_738_47#", "a_76_199#", "a_995_47#"]

[fa_1.plain]
devices = 28
nets = ["A", "B", "CIN", "COUT", "SUM", "VGND", "VNB", "VPB", "VPWR", "a_1091_413#", "a_1091_47#", "a_1163_413#", "a_1163_47#", "a_208_413#", "a_208_47#", "a_382_413#", "a_382_47#", "a_738_413#", "a_738_47#", "a_76_199#", "a_995_47#"]

[sdfxtp_1]
ports = ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]

[sdfxtp_1.full]
devices = 32
nets = ["CLK", "D", "Q", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "a_1026_413#", "a_1030_47#", "a_1092_183#", "a_1349_413#", "a_1433_413#", "a_1478_47#", "a_1520_315#", "a_193_47#", "a_27_47#", "a_299_47#", "a_467_369#", "a_483_47#", "a_556_369#", "a_640_369#", "a_657_47#", "a_933_413#"]

[sdfxtp_1.device]
devices = 32
nets = ["CLK", "D", "Q", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "a_1026_413#", "a_1030_47#", "a_1092_183#", "a_1349_413#", "a_1433_413#", "a_1478_47#", "a_1520_315#", "a_193_47#", "a_27_47#", "a_299_47#", "a_467_369#", "a_483_47#", "a_556_369#", "a_640_369#", "a_657_47#", "a_933_413#"]

[sdfxtp_1.plain]
devices = 32
nets = ["CLK", "D", "Q", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "a_1026_413#", "a_1030_47#", "a_1092_183#", "a_1349_413#", "a_1433_413#", "a_1478_47#", "a_1520_315#", "a_193_47#", "a_27_47#", "a_299_47#", "a_467_369#", "a_483_47#", "a_556_369#", "a_640_369#", "a_657_47#", "a_933_413#"]

[inv_1]
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

[inv_1.full]
devices = 2
nets = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

[inv_1.device]
devices = 2
nets = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

[inv_1.plain]
devices = 2
nets = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

[nand2_1]
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]

[nand2_1.full]
devices = 4
nets = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "a_113_47#"]

[nand2_1.device]
devices = 4
nets = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "a_113_47#"]

[nand2_1.plain]
devices = 4
nets = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "a_113_47#"]
