"""Linearity of the trim transfer"""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import trim  # noqa: E402

LSB_MV = 1.1


def transfer(errors, start=17.0, lsb=-LSB_MV):
    """Balancing inputs of 32 codes whose steps are lsb*(1 + error), with the errors adding up to zero."""
    inputs = [start]
    for code in range(31):
        inputs.append(inputs[-1] + lsb * (1 + errors.get(code, 0.0)))
    return inputs


def write(path, inputs, codes=None):
    codes = range(len(inputs)) if codes is None else codes
    with open(path, "w") as handle:
        for code, value in zip(codes, inputs):
            handle.write(f" {float(code):.10e}  {value:.10e} \n")


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_ideal_transfer_has_no_error():
    print("ideal falling transfer: LSB 1.1 mV, no DNL or INL")
    lsb, dnl, inl, reversed_steps = trim.linearity(transfer({}))
    assert lsb == pytest.approx(-LSB_MV)
    assert max(map(abs, dnl)) < 1e-9
    assert max(map(abs, inl)) < 1e-9
    assert reversed_steps == 0


@pytest.mark.parametrize("errors, dnl_worst, inl_worst", [
    ({10: 0.3, 20: -0.5, 25: 0.2}, -0.5, 0.3),
    ({10: -0.5, 20: 0.3, 25: 0.2}, -0.5, -0.5),
    ({10: 0.6, 20: -0.4, 25: -0.2}, 0.6, 0.6),
])
def test_known_dnl_and_inl_in_both_orders(errors, dnl_worst, inl_worst):
    print(f"steps off by {errors}: worst DNL {dnl_worst}, worst INL {inl_worst}")
    lsb, dnl, inl, reversed_steps = trim.linearity(transfer(errors))
    assert lsb == pytest.approx(-LSB_MV)
    assert dnl[10] == pytest.approx(errors[10])
    assert trim.worst(dnl) == pytest.approx(dnl_worst)
    assert trim.worst(inl) == pytest.approx(inl_worst)
    assert inl[0] == pytest.approx(0) and inl[31] == pytest.approx(0, abs=1e-9)
    assert reversed_steps == 0


def test_rising_transfer_reads_the_same():
    print("a rising transfer has the DNL and INL of its mirror image")
    errors = {10: 0.3, 20: -0.5, 25: 0.2}
    falling = trim.linearity(transfer(errors))
    rising = trim.linearity(transfer(errors, start=-17.0, lsb=LSB_MV))
    assert rising[0] == pytest.approx(-falling[0])
    assert rising[1] == pytest.approx(falling[1])
    assert rising[2] == pytest.approx(falling[2])


def test_reversed_steps_are_counted():
    print("two steps against the direction of the transfer")
    lsb, dnl, inl, reversed_steps = trim.linearity(transfer({7: -1.5, 15: -1.2, 23: 2.7}))
    assert reversed_steps == 2
    assert min(dnl) == pytest.approx(-1.5)


def test_flat_transfer_fails():
    print("a transfer with no span has no LSB")
    with pytest.raises(ValueError):
        trim.linearity([1.0] * 32)


def test_main_prints_the_figures(tmp_path, capsys):
    print("the post script's figures for a known transfer")
    write(tmp_path / "trim.txt", transfer({10: 0.3, 20: -0.5, 25: 0.2}))
    trim.main(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert float(found["lsb_mv"]) == pytest.approx(LSB_MV, abs=1e-4)
    assert float(found["dnl_worst_lsb"]) == pytest.approx(-0.5, abs=1e-4)
    assert float(found["dnl_min_lsb"]) == pytest.approx(-0.5, abs=1e-4)
    assert float(found["inl_worst_lsb"]) == pytest.approx(0.3, abs=1e-4)
    assert found["nonmonotonic_steps"] == "0"


@pytest.mark.parametrize("text", [
    "",
    "0 1.0\n1 0.9\n",
    "".join(f"{code} {1.0 - code}\n" for code in range(31)),
    "".join(f"{code} {1.0 - code}\n" for code in range(33)),
    "".join(f"{code} {1.0 - code} 0\n" for code in range(32)),
    "".join(f"{code} {'nan' if code == 5 else 1.0 - code}\n" for code in range(32)),
    "".join(f"{code} {'x' if code == 5 else 1.0 - code}\n" for code in range(32)),
    "".join(f"{31 - code} {1.0 - code}\n" for code in range(32)),
])
def test_garbled_transfer_fails(tmp_path, text):
    print("garbled transfer must be refused")
    path = tmp_path / "trim.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim.read_transfer(str(path))


def test_missing_transfer_fails(tmp_path):
    print("a missing transfer fails the post script and prints no figure")
    result = subprocess.run([sys.executable, trim.__file__], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nonmonotonic_steps" not in result.stdout
