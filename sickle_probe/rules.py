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
