"""SKY130 layout rules used by the generators, in nanometres.

Each value is the kit's number for the rule named beside it (SkyWater SKY130
periphery rules). Generators take every spacing and enclosure from here.
"""

GRID = 5                          # manufacturing grid

# DIFFUSION AND TAP
DIFFTAP_WIDTH = 150               # difftap.1
DIFFTAP_GATE_WIDTH = 420          # difftap.2, diffusion that forms a transistor
DIFFTAP_SPACING = 270             # difftap.3
NWELL_ENCLOSE_PDIFF = 180         # difftap.8
NDIFF_TO_NWELL = 340              # difftap.9
NWELL_ENCLOSE_NTAP = 180          # difftap.10
PTAP_TO_NWELL = 130               # difftap.11

# POLY
POLY_WIDTH = 150                  # poly.1a
POLY_SPACING = 210                # poly.2
POLY_TO_DIFF = 75                 # poly.4
POLY_TO_TAP = 55                  # poly.5
DIFF_PAST_POLY = 250              # poly.7
POLY_PAST_DIFF = 130              # poly.8

# LICON
LICON_SIZE = 170                  # licon.1
LICON_SPACING = 170               # licon.2
DIFF_ENCLOSE_LICON = 40           # licon.5a
DIFF_ENCLOSE_LICON_ONE_SIDE = 60  # licon.5c
TAP_ENCLOSE_LICON_ONE_SIDE = 120  # licon.7
POLY_ENCLOSE_LICON = 50           # licon.8
POLY_ENCLOSE_LICON_ONE_SIDE = 80  # licon.8a
LICON_TO_GATE = 55                # licon.11
POLY_LICON_TO_DIFF = 190          # licon.14
POLY_LICON_TO_PSDM = 110          # licon.9

# IMPLANTS
PSDM_ENCLOSE_DIFF = 125           # psdm.5a

# LOCAL INTERCONNECT
LI_WIDTH = 170                    # li.1
LI_SPACING = 170                  # li.3
LI_ENCLOSE_LICON_ONE_SIDE = 80    # li.5

# MCON
MCON_SIZE = 170                   # ct.1
MCON_SPACING = 190                # ct.2

# METAL 1
MET1_WIDTH = 140                  # m1.1
MET1_SPACING = 140                # m1.2
MET1_ENCLOSE_MCON = 30            # m1.4
MET1_ENCLOSE_MCON_ONE_SIDE = 60   # m1.5
MET1_AREA = 83000                 # m1.6, nm2

# VIA1 AND METAL 2
# Magic draws a via at its cut size plus the lower metal's enclosure on every
# side, so these widths and spacings are of the drawn via, as Magic's rules are.
VIA1_SIZE = 260                   # via.1a + 2 * via.4a
VIA1_SPACING = 60                 # via.2 - 2 * via.4a
MET1_ENCLOSE_VIA1_ONE_SIDE = 30   # via.5a - via.4a, past the drawn via
MET2_ENCLOSE_VIA1_ONE_SIDE = 30   # m2.5 - m2.4, past the drawn via
MET2_WIDTH = 140                  # m2.1
MET2_SPACING = 140                # m2.2
MET2_AREA = 67600                 # m2.6, nm2

# VIA2 AND METAL 3
VIA2_SIZE = 280                   # via2.1a + 2 * via2.4
VIA2_SPACING = 120                # via2.2 - 2 * via2.4
MET2_ENCLOSE_VIA2_ONE_SIDE = 45   # via2.4a - via2.4, past the drawn via
MET3_ENCLOSE_VIA2 = 25            # m3.4, past the drawn via
MET3_WIDTH = 300                  # m3.1
MET3_SPACING = 300                # m3.2
MET3_AREA = 240000                # m3.6, nm2

# VIA3 AND METAL 4
VIA3_SIZE = 320                   # via3.1 + 2 * via3.4
VIA3_SPACING = 80                 # via3.2 - 2 * via3.4
MET3_ENCLOSE_VIA3_ONE_SIDE = 30   # via3.5 - via3.4, past the drawn via
MET4_ENCLOSE_VIA3 = 5             # m4.3 - via3.4, past the drawn via
MET4_WIDTH = 300                  # m4.1
MET4_SPACING = 300                # m4.2
MET4_AREA = 240000                # m4.4a, nm2

# MIM CAPACITOR (cap_mim_m3_1)
# The contact from the top plate to metal 4 is Magic's mimcc, drawn like via3.
MIMCAP_WIDTH = 1000               # capm.1
MIMCAP_SPACING = 840              # capm.2a
MET3_ENCLOSE_MIMCAP = 140         # capm.3
MIMCAP_ENCLOSE_MIMCC = 80         # capm.4 - via3.4, past the drawn contact
MIMCC_SIZE = 320                  # via3.1 + 2 * via3.4
MIMCC_SPACING = 80                # via3.2 - 2 * via3.4
MIMCAP_TO_VIA3 = 80               # capm.5 - via3.4
VIA2_TO_MIMCAP = 100              # capm.8 - via2.4
MET3_TO_MIMCAP = 1340             # capm.11, metal 3 not under the plate

# PRECISION POLY RESISTOR (res_xhigh_po)
XHRPOLY_WIDTH = 350               # the 0p35 model's body width
XPC_LENGTH = 2160                 # licon.1c + li.5, contact head past the body
PRES_SPACING = 210                # poly.2, between precision resistors
PRES_TO_POLY = 480                # poly.9
PRES_TO_DIFF = 480                # poly.9

# RESISTOR ARRAY (res_xhigh_po_0p35 bars)
# Magic cuts each contact head into one 0.19 x 2.0 um licon slot. The model's l
# and Magic's extracted l both run 0.08 um into each head, past the drawn body.
XPC_SLOT_WIDTH = 190              # licon.1b
XPC_SLOT_SPACING = 510            # licon.2c, between slots on neighbouring bars
XHRPOLY_MIN_LENGTH = 500          # lmin of the kit's Magic device for the 0p35 model
XHRPOLY_L_PAST_BODY = 80          # per end, Magic's extraction rule l = l + 0.16
URPM_ENCLOSE_PRES = 200           # rpm.3, as Magic grows urpm around the bars
URPM_SPACING = 840                # urpm.2

# NWELL
NWELL_WIDTH = 840                 # nwell.1
NWELL_SPACING = 1270              # nwell.2a

# LATCH-UP
DIFF_TO_TAP_MAX = 15000           # LU.2, LU.3

# DEVICE LIMITS
# Smallest drawn sizes for which the kit's models have a bin.
DEVICES = {
    "nfet_01v8": {"channel": "n", "min_length": 150, "min_width": 420},
    "nfet_01v8_lvt": {"channel": "n", "min_length": 150, "min_width": 420},
    "pfet_01v8": {"channel": "p", "min_length": 150, "min_width": 420},
    "pfet_01v8_lvt": {"channel": "p", "min_length": 350, "min_width": 420},
}

# ROUTING
LI_ENCLOSE_MCON = 0               # ct.4
LI_AREA = 56100                   # li.6, nm2

# CURRENT LIMITS AND SHEET RESISTANCE
# Taken from the kit's technology LEF,
# libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef. The current
# limits are its DCCURRENTDENSITY AVERAGE figures, Iavg_max at Tj = 90 C, and
# the sheet resistances its nominal RESISTANCE RPERSQ. The LEF gives no
# current limit for li1.
MET1_DC_CURRENT = 2.8             # LEF met1, mA per um of width
MET2_DC_CURRENT = 2.8             # LEF met2, mA per um of width
MET3_DC_CURRENT = 6.8             # LEF met3, mA per um of width
MET4_DC_CURRENT = 6.8             # LEF met4, mA per um of width
MCON_DC_CURRENT = 0.36            # LEF mcon, mA per cut
VIA1_DC_CURRENT = 0.29            # LEF via, mA per cut
VIA2_DC_CURRENT = 0.48            # LEF via2, mA per cut
VIA3_DC_CURRENT = 0.48            # LEF via3, mA per cut
LI_SHEET = 12.8                   # LEF li1, ohm per square
MET1_SHEET = 0.125                # LEF met1, ohm per square
MET2_SHEET = 0.125                # LEF met2, ohm per square
MET3_SHEET = 0.047                # LEF met3, ohm per square
MET4_SHEET = 0.047                # LEF met4, ohm per square
