"""Statistics of the quad mismatch study"""

import math

import pytest

from conftest import ROOT, load_script

NOMINAL = 0.684804
SLOPE = 0.0265
STEP = 1.1


def load_study():
    return load_script(ROOT / "benches" / "quad_mismatch.py")


study = load_study()


def sample(seed, errors):
    # Build the values a run would print for the given log-area errors
    values = {"seed": float(seed), "current_step": STEP}
    for device in "abcd":
        error = errors.get(device, 0.0)
        values[f"vbe_{device}"] = NOMINAL - SLOPE * error
        values[f"area_{device}"] = math.exp(error)
        values[f"vbe_off_{device}"] = NOMINAL
        values[f"vbe_step_{device}"] = NOMINAL + SLOPE * math.log(STEP)
    return values


def write_result(path, values):
    path.write_text("".join(f"{key} = {value:.10e}\n" for key, value in values.items()))
    return path


def test_known_sigma_of_devices_and_loop():
    step = 0.03
    signs = [1, -1, 1, -1]
    samples = [sample(seed, {"a": sign * step, "b": -sign * step, "c": -sign * step, "d": sign * step})
               for seed, sign in enumerate(signs, 1)]
    result = study.statistics(samples)
    expected = step * math.sqrt(len(signs) / (len(signs) - 1))
    for device in "abcd":
        sigma = result.sigma(result.area_error[device])
        print(f"device {device}: sigma {sigma:.6f}, expected {expected:.6f}")
        assert sigma == pytest.approx(expected, rel=1e-6)
        assert result.sigma(result.unit_area_error[device]) == pytest.approx(expected, rel=1e-6)

    # Every device adds to delta with the same weight here, so delta has four times their sigma
    print(f"delta: sigma {result.sigma(result.delta):.6f}, expected {4 * expected:.6f}")
    assert result.sigma(result.delta) == pytest.approx(4 * expected, rel=1e-6)
    assert result.slope == pytest.approx([SLOPE] * len(signs), rel=1e-9)
    assert result.samples == 4 and result.seeds == [1, 2, 3, 4]


def test_one_device_varying_gives_its_own_sigma_in_delta():
    samples = [sample(seed, {"c": error}) for seed, error in enumerate([0.02, -0.01, 0.04, -0.03, 0.0], 1)]
    samples[-1]["vbe_d"] += 1e-6
    result = study.statistics(samples)
    print(f"sigma of C {result.sigma(result.area_error['c']):.6f}, of delta {result.sigma(result.delta):.6f}")
    assert result.sigma(result.delta) == pytest.approx(result.sigma(result.area_error["c"]), rel=0.01)


@pytest.mark.parametrize("low, high, sign", [("a", "b", -1), ("b", "a", 1), ("c", "d", 1), ("d", "c", -1)])
def test_sign_of_area_error_and_delta(low, high, sign):
    # Take 1 mV off one device and none off its partner
    samples = []
    for seed in (1, 2):
        values = sample(seed, {})
        values[f"vbe_{low}"] -= 1e-3
        samples.append(values)
    result = study.statistics(samples)
    area_low = float(result.area_error[low][0])
    area_high = float(result.area_error[high][0])
    delta = float(result.delta[0])
    print(f"{low.upper()} 1 mV below {high.upper()}: dA/A {area_low:+.5f} and {area_high:+.5f}, delta {delta:+.5f}")
    assert area_low == pytest.approx(1e-3 / SLOPE, rel=1e-6)
    assert area_high == pytest.approx(0.0, abs=1e-12)
    assert delta == pytest.approx(sign * 1e-3 / SLOPE, rel=1e-6)


def test_mismatch_that_stayed_off_is_refused():
    samples = [sample(1, {}), sample(2, {})]
    with pytest.raises(ValueError, match="no mismatch"):
        study.statistics(samples)


def test_off_values_that_differ_are_refused():
    samples = [sample(1, {"a": 0.01}), sample(2, {"b": 0.01})]
    samples[1]["vbe_off_c"] += 1e-5
    with pytest.raises(ValueError, match="mismatch off"):
        study.statistics(samples)


def test_single_sample_is_refused():
    with pytest.raises(ValueError, match="at least 2"):
        study.statistics([sample(1, {"a": 0.01})])


def test_result_file_round_trip(tmp_path):
    values = sample(7, {"a": 0.01, "d": -0.02})
    read = study.read_result(write_result(tmp_path / study.RESULT, values))
    print(f"read {len(read)} values, vbe_a {read['vbe_a']:.10f}")
    assert read == pytest.approx(values, rel=1e-9)


def test_missing_result_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        study.read_result(tmp_path / study.RESULT)


@pytest.mark.parametrize("damage", ["truncate", "garble", "word", "nan"])
def test_damaged_result_file_raises(tmp_path, damage):
    path = write_result(tmp_path / study.RESULT, sample(3, {"b": 0.01}))
    lines = path.read_text().splitlines()
    if damage == "truncate":
        lines = lines[:-3]
    elif damage == "garble":
        lines[2] = "Error: no such vector v(b)"
    elif damage == "word":
        lines[2] = "vbe_b = high"
    else:
        lines[2] = "vbe_b = nan"
    path.write_text("\n".join(lines) + "\n")
    print(f"{damage}: {lines[2] if damage != 'truncate' else 'last 3 lines cut'}")
    with pytest.raises(ValueError):
        study.read_result(path)


@pytest.mark.parametrize("x", [0.25, 0.5])
def test_hd2_formula_matches_spectrum(x):
    delta = 0.01
    estimate = study.hd2(delta, x)
    exact = study.hd2_exact(delta, x)
    print(f"x {x}: HD2 {estimate:.6f} from delta x / 4, {exact:.6f} from the spectrum")
    assert estimate == pytest.approx(exact, rel=0.02)
