"""NCB-DTPMOS NOR2: series PMOS, DTPMOS at VPWR and NCB at Y, with two parallel lvt NMOS."""

import hdl21 as h
from sky130_hdl21.primitives import NMOS_1p8V_LOW, PMOS_1p8V_STD

# logic function of each output, in Liberty syntax
FUNCTION = {"Y": "!(A+B)"}

LENGTH = 0.15

# series PMOS: A at VPWR with its well on A, B at Y with its well WB
PMOS_FINGERS = 1
PMOS_FINGER_W = 0.55

# NMOS, one per input
NMOS_FINGERS = 2
NMOS_A_FINGER_W = 0.58
NMOS_B_FINGER_W = 0.58

# NCB switch from B to WB, gated by mid (the lower PMOS's source), sized for the well's recovery
NCB_FINGERS = 8
NCB_FINGER_W = 0.65


@h.module
class nor2_ncbdtp_1:
    A = h.Input()
    B = h.Input()
    Y = h.Output()
    VGND = h.Inout()
    VPWR = h.Inout()
    mid = h.Signal()
    WB = h.Signal()

    mpa = PMOS_1p8V_STD(w=PMOS_FINGERS * PMOS_FINGER_W, l=LENGTH, nf=PMOS_FINGERS)(d=mid, g=A, s=VPWR, b=A)
    mpb = PMOS_1p8V_STD(w=PMOS_FINGERS * PMOS_FINGER_W, l=LENGTH, nf=PMOS_FINGERS)(d=Y, g=B, s=mid, b=WB)
    mk = NMOS_1p8V_LOW(w=NCB_FINGERS * NCB_FINGER_W, l=LENGTH, nf=NCB_FINGERS)(d=WB, g=mid, s=B, b=VGND)

    mna = NMOS_1p8V_LOW(w=NMOS_FINGERS * NMOS_A_FINGER_W, l=LENGTH, nf=NMOS_FINGERS)(d=Y, g=A, s=VGND, b=VGND)
    mnb = NMOS_1p8V_LOW(w=NMOS_FINGERS * NMOS_B_FINGER_W, l=LENGTH, nf=NMOS_FINGERS)(d=Y, g=B, s=VGND, b=VGND)
