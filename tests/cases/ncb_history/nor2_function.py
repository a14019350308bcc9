"""The function of the NCB NOR2 stand-in, as its Hdl21 source gives it."""

FUNCTION = {"Y": "!(A+B)"}
