# ==============================================================================
# rules.py  SG13G2 design rule values used by the generators
# ==============================================================================
# Values in um from "SG13G2 Layout Rules", chapter 5 (physical layer rules),
# kept under the kit's rule names.

GRID = 0.005

# ------------------------------------------------------------------------------
# Wells and diffusion (sections 5.1, 5.5, 5.10)
# ------------------------------------------------------------------------------

NW_c  = 0.31    # NWell enclosure of P+Activ
NW_d  = 0.31    # NWell space to N+Activ
NW_e  = 0.24    # NWell enclosure of NWell tie
NW_f  = 0.24    # NWell space to substrate tie
Act_a = 0.15
Act_b = 0.21
Act_c = 0.23
pSD_a = 0.31
pSD_c = 0.18    # pSD enclosure of P+Activ in NWell
pSD_c1 = 0.03   # pSD enclosure of P+Activ in PWell
pSD_d = 0.18    # pSD space to N+Activ in PWell
pSD_d1 = 0.03   # pSD space to N+Activ in NWell
pSD_i = 0.30    # pSD enclosure of PFET gate
pSD_j = 0.30    # pSD space to NFET gate

# ------------------------------------------------------------------------------
# Gate poly and contacts (sections 5.8, 5.14)
# ------------------------------------------------------------------------------

Gat_a = 0.13
Gat_b = 0.18
Gat_c = 0.18    # end cap over Activ
Gat_d = 0.07    # GatPoly space to Activ
Cnt_a = 0.16
Cnt_b = 0.18
Cnt_c = 0.07
Cnt_d = 0.07
Cnt_e = 0.14    # Cont on GatPoly space to Activ
Cnt_f = 0.11    # Cont on Activ space to GatPoly

# ------------------------------------------------------------------------------
# Metals and vias (sections 5.16, 5.17, 5.19, 5.20)
# ------------------------------------------------------------------------------

M1_a  = 0.16
M1_b  = 0.18
M1_c1 = 0.05
M1_d  = 0.09
M1_e  = 0.22    # wide-line space, width over 0.3 um and run over 1 um
Mn_a  = 0.20
Mn_b  = 0.21
Mn_c1 = 0.05
Mn_c  = 0.005   # Metaln enclosure of Vian-1
Mn_d  = 0.144
V1_a  = 0.19
V1_b  = 0.22
V1_c  = 0.01    # Metal1 enclosure of Via1
V1_c1 = 0.05
Vn_a  = 0.19
Vn_b  = 0.22

# ------------------------------------------------------------------------------
# Device limits of sg13_lv_nmos and sg13_lv_pmos
# ------------------------------------------------------------------------------

W_MIN = Act_a
L_MIN = Gat_a


def contacted_pitch(length):
    """Gate pitch of a strip with a contact between every two gates."""
    return length + 2 * Cnt_f + Cnt_a


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
