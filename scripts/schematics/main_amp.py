import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).parent))
from xschem_cell import sch, sym
ports = [("avdd","io"),("vss","io"),("inp","in"),("inn","in"),("out","out"),("ib","in"),("cor_p","io"),("cor_n","io")]
P = dict(a.split("=") for a in sys.argv[1:])
def g(k, d): return P.get(k, d)
def mos(k, n, d, gt, s, b, w, l, ng=1, note=""):
    return (k, n, (d, gt, s, b), "w=%s\nl=%s\nng=%d\nm=1" % (w, l, ng), note)
devs = [
 # BIAS
 mos("nmos","MNB0","ib","ib","vss","vss","2e-6","2e-6",1,"takes the 10 uA from bias"),
 mos("nmos","MNT","tail","ib","vss","vss","20e-6","2e-6",10,"100 uA tail"),
 mos("nmos","MNB1","vbp","ib","vss","vss","2e-6","2e-6",1,"10 uA"),
 mos("pmos","MPB1","vbp","vbp","avdd","avdd","4e-6","2e-6",1,"folding source reference"),
 mos("nmos","MNB2","vcp","ib","vss","vss","2e-6","2e-6",1,"10 uA"),
 mos("pmos","MPB2","vcp","vcp","avdd","avdd","1e-6",g("lcp","1.5e-6"),1,"low W/L sets the PMOS cascode gate"),
 mos("pmos","MPB3","vcn","vbp","avdd","avdd","4e-6","2e-6",1,"10 uA"),
 mos("nmos","MNB3","vcn","vcn","vss","vss","1e-6",g("lcn","2e-6"),1,"low W/L sets the NMOS cascode gate"),
 mos("nmos","MNB4","vabp","ib","vss","vss","2e-6","2e-6",1,"10 uA"),
 mos("pmos","MPB4","abp","abp","avdd","avdd",g("wrp","4.4e-6"),"0.5e-6",1,"one unit of MPO"),
 mos("pmos","MPB5","vabp","vabp","abp","avdd","4e-6","1e-6",1,"half of MPAB"),
 mos("pmos","MPB6","vabn","vbp","avdd","avdd","4e-6","2e-6",1,"10 uA"),
 mos("nmos","MNB5","vabn","vabn","abn","vss","2e-6","1e-6",1,"half of MNAB"),
 mos("nmos","MNB6","abn","abn","vss","vss",g("wrn","2.2e-6"),"0.5e-6",1,"one unit of MNO"),
 # INPUT PAIR
 mos("nmos","MIP","cor_n","inp","tail","vss",g("win","120e-6"),g("lin","8e-6"),int(g("ngin","12")),"800 um2 a side for noise, gm1 0.36 mS"),
 mos("nmos","MIN","cor_p","inn","tail","vss",g("win","120e-6"),g("lin","8e-6"),int(g("ngin","12")),""),
 # FOLDED CASCODE
 mos("pmos","MPF1","cor_p","vbp","avdd","avdd","36e-6","2e-6",9,"90 uA: 50 uA pair, 40 uA folded"),
 mos("pmos","MPF2","cor_n","vbp","avdd","avdd","36e-6","2e-6",9,""),
 mos("pmos","MPC1","fold_left","vcp","cor_p","avdd","20e-6","1e-6",4,""),
 mos("pmos","MPC2","gate_p","vcp","cor_n","avdd","20e-6","1e-6",4,""),
 mos("nmos","MNC1","fold_left","vcn","sink_left","vss","16e-6","1e-6",4,""),
 mos("nmos","MNC2","gate_n","vcn","sink_right","vss","16e-6","1e-6",4,""),
 mos("nmos","MNS1","sink_left","fold_left","vss","vss","32e-6","2e-6",8,"40 uA, low Vdsat under the gate of MNO"),
 mos("nmos","MNS2","sink_right","fold_left","vss","vss","32e-6","2e-6",8,""),
 # CLASS AB CONTROL
 mos("pmos","MPAB","gate_n","vabp","gate_p","avdd","8e-6","1e-6",2,"floating class AB pair, 20 uA each"),
 mos("nmos","MNAB","gate_p","vabn","gate_n","vss","4e-6","1e-6",2,""),
 # OUTPUT
 mos("pmos","MPO","out","gate_p","avdd","avdd","104e-6","0.5e-6",26,"26 units of MPB4, 260 uA quiescent"),
 mos("nmos","MNO","out","gate_n","vss","vss","52e-6","0.5e-6",26,"26 units of MNB6"),
 # COMPENSATION
 ("cap","CCP",("out","cor_n"),"w=%s\nl=%s" % (g("wc","58e-6"), g("wc","58e-6")),"Ahuja Miller into the folding node"),
 ("cap","CCN",("out","sink_right"),"w=%s\nl=%s" % (g("wc","58e-6"), g("wc","58e-6")),"Ahuja Miller into the NMOS cascode source"),
]
sch("xschem/main_amp.sch", ports, devs, __file__); sym("xschem/main_amp.sym", ports)
