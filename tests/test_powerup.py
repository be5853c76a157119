import pytest

from lemfill.powerup import RunError, combine, main

MACRO_LOG = """Circuit: Lemfill power-up from a 1 us ramp of both supplies, clock running
Override trtol to 7 for xspice 'A' devices
full                =  3.300000e+00
t90                 =  9.000000e-07
idd_ma = 0.85
i_main_ua = 9.7
i_ch1_ua = 9.6
i_ch2_ua = 9.6
i_int_ua = 9.65
i_cor_ua = 9.65
i_rep1_ua = 9.62
i_rep2_ua = 9.62
t_macro_us = {macro}
Transient timepoints = 10614
Accepted timepoints = 9045
Rejected timepoints = 1569
Transient iterations = 31594
Transient analysis time = 153.444
"""

BIAS_LOG = """Circuit: Bias start-up from a 1 ms supply ramp and from a forced zero-current state
t_ramp_us = {ramp}
t_zero_us = {zero}
"""


def logs(macro, ramp, zero):
    return {"macro": MACRO_LOG.format(macro=macro), "bias_alone": BIAS_LOG.format(ramp=ramp, zero=zero)}


def write_logs(folder, texts):
    for name, text in texts.items():
        (folder / f"{name}.log").write_text(text)


def test_worst_start_is_taken(tmp_path, capsys):
    write_logs(tmp_path, logs(0.4, 0.2, 3.5))
    assert main(["--logs", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["t_start_us"]) == 3.5
    assert float(figures["idd_ma"]) == 0.85
    assert float(figures["t_macro_us"]) == 0.4


def test_worst_start_in_either_order():
    forward = combine(logs(6.0, 0.2, 0.01))
    assert forward["t_start_us"] == 6.0
    texts = logs(0.01, 0.2, 6.0)
    texts["bias_alone"] = "\n".join(reversed(texts["bias_alone"].splitlines()))
    texts["macro"] = "\n".join(reversed(texts["macro"].splitlines()))
    assert combine(texts)["t_start_us"] == 6.0


def test_missing_figure_fails(tmp_path, capsys):
    texts = logs(0.4, 0.2, 3.5)
    texts["bias_alone"] = texts["bias_alone"].replace("t_zero_us = 3.5\n", "")
    write_logs(tmp_path, texts)
    assert main(["--logs", str(tmp_path)]) == 1
    assert "no figure t_zero_us" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    texts = logs(0.4, 0.2, 3.5)
    texts["macro"] = texts["macro"].replace("idd_ma = 0.85", "idd_ma = 0.8.5")
    write_logs(tmp_path, texts)
    assert main(["--logs", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_nan_figure_fails():
    with pytest.raises(RunError, match="garbled"):
        combine(logs("nan", 0.2, 3.5))


def test_ngspice_error_fails(tmp_path, capsys):
    texts = logs(0.4, 0.2, 3.5)
    texts["macro"] += "Error: measure  t_first  :  out of interval\n"
    write_logs(tmp_path, texts)
    assert main(["--logs", str(tmp_path)]) == 1
    assert "out of interval" in capsys.readouterr().err


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path, {"macro": MACRO_LOG.format(macro=0.4)})
    assert main(["--logs", str(tmp_path)]) == 1
