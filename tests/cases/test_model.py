#------------------------------------------------------------------------------
# test_model.py  model identification and IMD3 on synthetic sweeps
#------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from commands import assert_fails, run_module
from ustpa import MeasureError, model, raw

OMEGA = 2 * np.pi * model.FREQUENCY
STEPS = [0.005, 0.04, 0.08, 0.12, 0.16, 0.20, 0.24, 0.28]
Z_OUT = 30.0 - 40.0j


def gate(wave):
    return (3.0 + 0.5j) * wave * (1.0 - 0.8 * np.abs(wave) ** 2)


def main_section(gate_voltage):
    return 0.05 * gate_voltage * (1.0 - 2.0 * np.abs(gate_voltage) ** 2)


def aux_section(gate_voltage):
    return 0.01 * gate_voltage * (1.0 + (3.0 + 1.0j) * np.abs(gate_voltage) ** 2)


def write_sweep(path, aux_on=True, steps=STEPS, step=8e-9, truncate=None, binary=True,
                tail=0.0):
    """A stepped sweep whose phasors follow the blocks above exactly.

    tail > 0 adds a decaying part of that size (5 ns time constant) to the
    drive after every step, as a circuit that has not settled would show.
    """
    time = np.arange(0.0, len(steps) * step, 2.5e-12)
    time = time + 0.8e-12 * np.sin(7.3 * np.arange(time.size))     # uneven steps
    index = np.minimum((time / step).astype(int), len(steps) - 1)
    envelope = np.asarray(steps)[index]
    wave = -0.5j * envelope * (1.0 + tail * np.exp(-(time - index * step) / 5e-9))
    gate_main = gate(wave)
    gate_aux = 0.97 * gate(wave)
    current = main_section(gate_main) + (aux_section(gate_aux) if aux_on else 0.0)
    carrier = np.exp(1j * OMEGA * time)
    columns = [time, envelope, np.real(2 * wave * carrier), np.real(gate_main * carrier),
               np.real(gate_aux * carrier) + (0.65 if aux_on else 0.0),
               np.real(Z_OUT * current * carrier)]
    data = np.column_stack(columns)
    if truncate:
        data = data[:truncate]
    names = ["time", "v(env)", "v(src)", "v(xdut.xrf.g_main)", "v(xdut.xrf.g_aux)", "v(rf_out)"]
    raw.write(path, ["frequency", "v(rf_out)"],
              np.array([[model.FREQUENCY, Z_OUT]], dtype=complex), plotname="AC Analysis",
              kinds=["frequency", "voltage"], binary=binary)
    ac = path.read_bytes()
    raw.write(path, names, data, binary=binary)
    path.write_bytes(ac + path.read_bytes())
    return path


def closed_form_imd3(a1, a3, amplitude):
    """y = a1 x + a3 x|x|^2 with two tones of amplitude A."""
    return 20 * math.log10(abs(a3) * amplitude ** 3
                           / abs(a1 * amplitude + 3 * a3 * amplitude ** 3))


@pytest.mark.parametrize("a3", [-0.05, 0.05, -0.1])
def test_cubic_imd3_closed_form(a3):
    block = model.Polynomial(np.array([1.0, a3], dtype=complex))
    figures = model.imd3(block, 1.0)
    expected = closed_form_imd3(1.0, a3, 1.0)
    assert figures["lo"] == pytest.approx(expected, abs=0.01)
    assert figures["hi"] == pytest.approx(expected, abs=0.01)


def test_cubic_sign_and_factor_are_seen():
    compressing = model.imd3(model.Polynomial(np.array([1.0, -0.05], dtype=complex)), 1.0)
    expanding = model.imd3(model.Polynomial(np.array([1.0, 0.05], dtype=complex)), 1.0)
    doubled = model.imd3(model.Polynomial(np.array([1.0, -0.1], dtype=complex)), 1.0)
    assert compressing["lo"] - expanding["lo"] == pytest.approx(
        20 * math.log10(1.15 / 0.85), abs=0.02)
    assert doubled["lo"] - compressing["lo"] > 5.0


def test_tone_power_known_answer():
    assert model.tone_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert model.tone_dbm(0.1 + 0.0j) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("side", [-1, 1])
def test_worse_product_is_picked_in_either_order(side):
    """A block with memory: an extra term lands on one product only."""
    def block(envelope):
        points = envelope.size
        phase = 2 * np.pi * np.arange(points) / points
        return envelope - 0.01 * envelope * np.abs(envelope) ** 2 \
            - 0.003 * np.exp(3j * side * phase)

    amplitude = 1.0
    figures = model.imd3(block, amplitude)
    worse, better = (figures["lo"], figures["hi"]) if side < 0 else (figures["hi"], figures["lo"])
    assert worse > better + 1.0

    class Memory:
        span = 4.0
        input_main = model.Polynomial(np.array([1.0], dtype=complex))

        def __call__(self, envelope):
            return block(envelope)

    predicted = model.predict(Memory(), 10.0)
    at_level = model.imd3(block, model.level_for(block, 10.0, high=2.0))
    assert predicted["imd3_dbc"] == pytest.approx(max(at_level["lo"], at_level["hi"]), abs=1e-6)
    assert predicted["imd3_dbc"] > min(at_level["lo"], at_level["hi"]) + 1.0


def test_fit_weights_keep_the_small_signal_gain():
    """A saturating curve that no odd polynomial fits exactly."""
    wave = np.array([0.002, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.4])
    output = np.tanh(3 * wave) / 3
    fitted = model.Polynomial.fit(wave, output, 5)
    assert abs(fitted(np.array([0.002]))[0] / output[0] - 1) < 1.5e-3


def test_am_pm_term_moves_imd3_by_its_amount():
    amplitude, phase_term = 0.5, 0.2
    block = model.Polynomial(np.array([1.0, 1j * phase_term], dtype=complex))
    expected = 20 * math.log10(phase_term * amplitude ** 2
                               / abs(1 + 3j * phase_term * amplitude ** 2))
    assert model.imd3(block, amplitude)["hi"] == pytest.approx(expected, abs=0.01)


def test_identified_sections_reproduce_the_circuit(tmp_path):
    nominal = write_sweep(tmp_path / "nominal.raw")
    off = write_sweep(tmp_path / "off.raw", aux_on=False)
    identified = model.identify([model.read_sweep(nominal), model.read_sweep(off)])
    assert set(identified.sections) == {"main", "aux"}
    wave = np.linspace(0.001, 0.1, 7) * np.exp(0.3j)
    circuit = Z_OUT * (main_section(gate(wave)) + aux_section(0.97 * gate(wave)))
    assert np.allclose(identified(wave), circuit, rtol=1e-3)
    main, _ = identified.sections["main"]
    assert np.allclose(main(gate(wave)), main_section(gate(wave)), rtol=1e-3)
    assert identified.residual < 1e-3


def test_model_imd3_matches_the_blocks(tmp_path):
    nominal = write_sweep(tmp_path / "nominal.raw")
    identified = model.identify([model.read_sweep(nominal)])

    def circuit(wave):
        return Z_OUT * (main_section(gate(wave)) + aux_section(0.97 * gate(wave)))

    amplitude = model.level_for(circuit, model.TARGET_DBM, high=0.1)
    expected = model.imd3(circuit, amplitude)
    predicted = model.predict(identified)
    assert predicted["pout_tone_dbm"] == pytest.approx(model.TARGET_DBM, abs=0.01)
    assert predicted["imd3_dbc"] == pytest.approx(max(expected["lo"], expected["hi"]), abs=0.05)


def test_sweeps_in_either_order_fit_the_same_model(tmp_path):
    nominal = model.read_sweep(write_sweep(tmp_path / "nominal.raw"))
    off = model.read_sweep(write_sweep(tmp_path / "off.raw", aux_on=False))
    first = model.identify([nominal, off])
    second = model.identify([off, nominal])
    for name in ("main", "aux"):
        assert np.allclose(first.sections[name][0].coefficients,
                           second.sections[name][0].coefficients)


def test_two_biased_sweeps_are_refused(tmp_path):
    nominal = model.read_sweep(write_sweep(tmp_path / "nominal.raw"))
    with pytest.raises(MeasureError, match="exactly one sweep"):
        model.identify([nominal, nominal])


def test_command_prints_model_figures(tmp_path):
    nominal = write_sweep(tmp_path / "nominal.raw", binary=False)
    off = write_sweep(tmp_path / "off.raw", aux_on=False)
    result = run_module("ustpa.model", off, nominal, "--save", tmp_path / "model.json")
    assert result.returncode == 0, result.stderr
    assert "behavioural model" in result.stdout
    assert "imd3_dbc = " in result.stdout
    assert (tmp_path / "model.json").is_file()


def test_missing_sweep_fails(tmp_path):
    assert_fails(run_module("ustpa.model", tmp_path / "none.raw"), "none.raw")


def test_truncated_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "short.raw", truncate=4000)
    assert_fails(run_module("ustpa.model", path), "steps")


def test_garbled_sweep_fails(tmp_path):
    path = write_sweep(tmp_path / "garbled.raw")
    content = bytearray(path.read_bytes())
    content[-4000:-3000] = b"\xff" * 1000
    path.write_bytes(bytes(content))
    assert_fails(run_module("ustpa.model", path), "garbled")


def test_sweep_without_small_signal_plot_fails(tmp_path):
    path = write_sweep(tmp_path / "noac.raw")
    content = path.read_bytes()
    path.write_bytes(content[content.index(b"Title", 10):])
    assert_fails(run_module("ustpa.model", path), "ac plot")


def test_settled_sweep_reads_as_settled(tmp_path):
    sweep = model.read_sweep(write_sweep(tmp_path / "settled.raw"))
    assert sweep.settling.size == len(STEPS)
    assert sweep.settle_pct < 1e-3
    assert sweep.read_ns < 6.0


def test_unsettled_sweep_is_flagged_by_its_settling(tmp_path):
    sweep = model.read_sweep(write_sweep(tmp_path / "unsettled.raw", tail=0.02))
    assert sweep.settle_pct > 0.02
    assert sweep.read_ns == pytest.approx(8.0, abs=0.5)
    identified = model.identify([sweep])
    assert identified.settle_pct == pytest.approx(sweep.settle_pct)
    result = run_module("ustpa.model", tmp_path / "unsettled.raw")
    assert result.returncode == 0, result.stderr
    settle = [line for line in result.stdout.splitlines() if line.startswith("step_settle_pct")]
    assert len(settle) == 1 and float(settle[0].split("=")[1]) > 0.02
    assert "imd3_dbc = " in result.stdout


def test_sweep_out_of_order_is_refused(tmp_path):
    steps = [STEPS[0], STEPS[2], STEPS[1]] + STEPS[3:]
    path = write_sweep(tmp_path / "disorder.raw", steps=steps)
    with pytest.raises(MeasureError, match="out of order"):
        model.read_sweep(path)
    assert_fails(run_module("ustpa.model", path), "out of order")


def quintic_sweep(aux_on):
    """Phasors of blocks with fifth-order terms, which no third-order fit follows."""
    source = np.linspace(0.01, 0.3, 12) * np.exp(0.4j)
    gate_main = 3.0 * source * (1.0 - 0.8 * np.abs(source) ** 2 + 0.6 * np.abs(source) ** 4)
    gate_aux = 0.97 * gate_main
    current = 0.05 * gate_main * (1.0 - 2.0 * np.abs(gate_main) ** 2 + 1.5 * np.abs(gate_main) ** 4)
    if aux_on:
        current = current + 0.01 * gate_aux * (1.0 + (3.0 + 1.0j) * np.abs(gate_aux) ** 2)
    return model.Sweep("on" if aux_on else "off", source, gate_main, gate_aux, Z_OUT * current,
                       np.zeros(source.size), np.full(source.size, 5e-9), 0.65 if aux_on else 0.0,
                       Z_OUT)


def test_order_is_chosen_on_held_back_steps():
    held = model.held_back(12)
    assert 0 not in held and 11 not in held and len(held) >= 3
    identified = model.identify([quintic_sweep(True), quintic_sweep(False)])
    assert set(identified.held_back) >= {3, 5, 7}
    assert identified.held_back[3] > 100 * identified.held_back[5]
    assert identified.order >= 5
    assert identified.residual < 1e-6


def test_short_sweep_keeps_the_fixed_order(tmp_path):
    sweep = model.read_sweep(write_sweep(tmp_path / "short.raw", steps=STEPS[:7]))
    identified = model.identify([sweep])
    assert identified.order == model.SHORT_ORDER and not identified.held_back
