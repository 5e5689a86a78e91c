"""Agreement bench tests"""

import numpy as np
import pytest

from maitrim import agreement, model, post, stimulus
from maitrim.measure import MeasureError

UNIT = 32e-6
BINARY = 1e-6 * 2.0 ** np.arange(5)


def write_record(path, outp_of_time):
    """A wrdata record of the agreement deck, 0.5 ns a point to 340 ns."""
    time = np.arange(0, 340.5e-9, 0.5e-9)
    outp = outp_of_time(time)
    lines = ["time i(vsensep) i(vsensen)"]
    lines += [f"{t:.6e} {p:.10e} {1055e-6 - p:.10e}" for t, p in zip(time, outp)]
    path.write_text("\n".join(lines) + "\n")


def ideal_outputs(time):
    """OUTP of an exact DAC, each word's code 1 ns after its switching edge."""
    codes = stimulus.agreement_codes()
    outp = np.zeros_like(time)
    for index, code in enumerate(codes):
        outp[time >= post.switch_edge(index) + 1e-9] = code * 1e-6
    return outp


def test_model_full_scale_of_exact_cells_is_1023_lsb():
    cells = model.Cells(np.full(32, UNIT), BINARY)
    outp, outn = agreement.model_currents(cells, None, 0.0, [1023, 512, 341])
    assert outp == pytest.approx([1023e-6, 512e-6, 341e-6])
    assert outn == pytest.approx([32e-6, 543e-6, 714e-6])


def test_readings_of_an_exact_record(tmp_path):
    write_record(tmp_path / agreement.RECORD, ideal_outputs)
    full_scale, settled = agreement.transistor_readings(tmp_path)
    print(f"full scale {full_scale * 1e6:.3f} uA, settled {np.round(settled * 1e6, 3)}")
    assert full_scale == pytest.approx(1023e-6)
    assert settled == pytest.approx(np.array(stimulus.agreement_codes()) * 1e-6)


def test_missing_and_short_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        agreement.transistor_readings(tmp_path)
    path = tmp_path / agreement.RECORD
    path.write_text("time i(vsensep) i(vsensen)\n0 1e-3 0\n1e-8 1e-3 0\n")
    with pytest.raises(MeasureError):
        agreement.transistor_readings(tmp_path)


def test_agreement_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert agreement.main() == 1
    assert "error:" in capsys.readouterr().err
