from thermo import spice


def test_every_npn13g2_loses_self_heating_and_nothing_else_changes():
    netlist = "\n".join([
        "XQ1 c b e sub npn13G2 Nx=1 le=0.9u",
        "xq2 c2 b2 e2 sub npn13g2 Nx=1",
        "XM1 d g s b sg13_hv_nmos w=1u l=0.45u",
        "* XQ3 c b e sub npn13G2 in a comment",
    ])
    lines = spice.without_self_heating(netlist).splitlines()
    assert lines[0] == "XQ1 c b e sub npn13G2 Nx=1 le=0.9u selft=0"
    assert lines[1] == "xq2 c2 b2 e2 sub npn13g2 Nx=1 selft=0"
    assert lines[2] == "XM1 d g s b sg13_hv_nmos w=1u l=0.45u"
    assert lines[3] == "* XQ3 c b e sub npn13G2 in a comment"
