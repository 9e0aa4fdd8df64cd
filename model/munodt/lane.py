import os
from . import spice
from .corner import Corner

def measure():
    corner = Corner.from_environment()
    print({k: v for k, v in os.environ.items() if k.startswith("SIGNOFF") or k.startswith("SPICE")}, file=__import__("sys").stderr)
    body = """
vdd vdd 0 {vdd}
vs sb 0 pulse(0.7 0 20p 5p 5p 50p 200p)
vr rb 0 pulse(0.7 0 120p 5p 5p 50p 200p)
x1 sb rb q qb vdd 0 sr_latch
.tran 0.5p 300p
.meas tran tq trig v(sb) val=0.35 fall=1 targ v(q) val=0.35 rise=1
"""
    out = spice.run(corner.folder, "t", spice.deck("t", corner, body))
    return {"tq_ps": spice.need(spice.measures(out), "tq")[0] * 1e12}
