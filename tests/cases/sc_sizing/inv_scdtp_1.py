"""SC-DTPMOS inverter: a MOS capacitor from A kicks the PMOS well W below ground as A falls, and a switch grounds W while A is high."""

import hdl21 as h
from sky130_hdl21.primitives import NMOS_1p8V_LOW, NMOS_1p8V_STD, PMOS_1p8V_STD

# logic function of each output, in Liberty syntax
FUNCTION = {"Y": "!A"}

LENGTH = 0.15
PMOS_W = 0.42
NMOS_FINGERS = 8
NMOS_FINGER_W = 0.58
SWITCH_FINGERS = 2
SWITCH_FINGER_W = 0.58

# capacitor: nfet_01v8 whose body is the substrate, sized in doc/sizing.rst
CAP_FINGERS = 1
CAP_W = 0.42
CAP_L = 0.15


@h.module
class inv_scdtp_1:
    A = h.Input()
    Y = h.Output()
    VGND = h.Inout()
    VPWR = h.Inout()
    W = h.Signal()

    mp = PMOS_1p8V_STD(w=PMOS_W, l=LENGTH, nf=1)(d=Y, g=A, s=VPWR, b=W)
    mn = NMOS_1p8V_LOW(w=NMOS_FINGERS * NMOS_FINGER_W, l=LENGTH, nf=NMOS_FINGERS)(
        d=Y, g=A, s=VGND, b=VGND
    )
    ms = NMOS_1p8V_LOW(w=SWITCH_FINGERS * SWITCH_FINGER_W, l=LENGTH, nf=SWITCH_FINGERS)(d=W, g=A, s=VGND, b=VGND)
    mc = NMOS_1p8V_STD(w=CAP_FINGERS * CAP_W, l=CAP_L, nf=CAP_FINGERS)(d=W, g=A, s=W, b=VGND)
