import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).parent))
from xschem_cell import sch, sym
R_L = "150e-6"  # sets 10 uA an output at tt
ports = [("avdd","io"),("vss","io"),("ib_main","out"),("ib_ch1","out"),("ib_ch2","out"),("ib_int","out"),("ib_cor","out")]
def mos(k, n, d, g, s, b, w, l, ng=1, note=""):
    return (k, n, (d, g, s, b), "w=%s\nl=%s\nng=%d\nm=1" % (w, l, ng), note)
devs = [
 mos("nmos","MN1","vbn","vbn","vss","vss","2e-6","4e-6",1,"core diode, 5 uA"),
 mos("nmos","MN2","vbp","vbn","nr","vss","8e-6","4e-6",4,"four units of MN1 for constant gm"),
 ("rppd","R1",("nr","vss","vss"),"w=1e-6\nl=%s" % R_L,"sets 5 uA, gm of MN1 about 1/R1"),
 mos("pmos","MP1","vbn","vbp","avdd","avdd","4e-6","4e-6",1,"core mirror"),
 mos("pmos","MP2","vbp","vbp","avdd","avdd","4e-6","4e-6",1,"core diode, 5 uA"),
 mos("pmos","MS1","start","vss","avdd","avdd","0.5e-6","40e-6",1,"weak pull-up, below 1 uA"),
 mos("nmos","MS2","start","vbn","vss","vss","2e-6","4e-6",1,"turns start-up off once MN1 conducts"),
 mos("nmos","MS3","vbp","start","vss","vss","1e-6","1e-6",1,"injects into the loop at power-up"),
]
for k, o in enumerate(["ib_main","ib_ch1","ib_ch2","ib_int","ib_cor"]):
    devs.append(mos("pmos","MO%d" % (k+1), o, "vbp", "avdd", "avdd", "8e-6", "4e-6", 2, "2x MP2, sources 10 uA" if k == 0 else ""))
sch("xschem/bias.sch", ports, devs, __file__); sym("xschem/bias.sym", ports)
