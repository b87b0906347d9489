"""The DAC macro (ip/gadwall_dac.sp) and the top level (ip/gadwall_ramp.sp) wire the DAC's
blocks the same way, so that the rows judged on the macro hold for the top level's DAC."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the macro's pins for the nets that the top level wires to the driver
MACRO_NETS = {"IDRV": "idrv", "DSLEEPB": "dsleepb_hv"}


def instances(path, name):
    """{instance: its line} of subcircuit NAME, continuation lines joined."""
    text = open(os.path.join(ROOT, path)).read()
    body = re.search(rf"^\.subckt {name} .*?^\.ends {name}", text, flags=re.M | re.S).group(0)
    joined = re.sub(r"\n\+", " ", body)
    found = {}
    for line in joined.split("\n"):
        words = line.split()
        if words and words[0][0] in "XC":
            found[words[0]] = words
    return found


def test_the_dac_blocks_are_wired_alike():
    macro = instances("ip/gadwall_dac.sp", "gadwall_dac")
    top = instances("ip/gadwall_ramp.sp", "gadwall_ramp")
    for name in ("XCORE", "XBIAS", "XBUF", "CW_INT", "CW_OUT", "CW_IOTA", "CW_IBUF", "CW_IDRV"):
        assert [MACRO_NETS.get(word, word) for word in macro[name]] == top[name], name


def test_the_macro_has_no_driver():
    macro = instances("ip/gadwall_dac.sp", "gadwall_dac")
    assert not {"XV2I", "XHB", "CW_ISRC"} & set(macro)
    assert macro["XLOGIC"][-1] == "ramp_ctrl"
