# LAYERS OF THE KIT (the names of its DRC deck, layers_def.drc)
# The one table of layer numbers, read by the drawing, the own rule measure and the pictures.
LAYERS = {
    "activ_drw": (1, 0),
    "gatpoly_drw": (5, 0),
    "cont_drw": (6, 0),
    "nsd_block": (7, 21),
    "metal1_drw": (8, 0),
    "metal2_drw": (10, 0),
    "psd_drw": (14, 0),
    "via1_drw": (19, 0),
    "ind_drw": (27, 0),
    "via2_drw": (29, 0),
    "metal3_drw": (30, 0),
    "nwell_drw": (31, 0),
    "mim_drw": (36, 0),
    "thickgateox_drw": (44, 0),
    "pwell_block": (46, 21),
    "via3_drw": (49, 0),
    "metal4_drw": (50, 0),
    "via4_drw": (66, 0),
    "metal5_drw": (67, 0),
    "extblock_drw": (111, 0),
    "topvia1_drw": (125, 0),
    "topmetal1_drw": (126, 0),
    "topmetal2_drw": (134, 0),
}
TEXT = 25  # datatype of a port label on its metal
