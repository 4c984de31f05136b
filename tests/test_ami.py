import shutil
import subprocess
from ctypes import CDLL, POINTER, byref, c_char_p, c_double, c_long, c_void_p
from pathlib import Path

import numpy as np
import pytest

from model import ami

ROOT = Path(__file__).resolve().parent.parent
CASE_IBS = Path(__file__).parent / "cases/ibis/nanpam4_case.ibs"
UI = 500e-12
SAMPLE = UI / 4

# h(t) with unequal samples of both signs, 4 samples a UI
IMPULSE = [0.0, 1.0, 2.0, -0.5, 0.25, 3.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]

# h(t) - (10/32) h(t - UI), worked by hand
EXPECTED_K10 = [0.0, 1.0, 2.0, -0.5, 0.25, 2.6875, -0.625, 0.15625, -0.078125, -0.9375, 0.0, 0.0]


@pytest.fixture(scope="module")
def library():
    subprocess.run(["make", "-s", "ami"], cwd=ROOT, check=True)
    return ami.LIBRARY


def init_direct(library, impulse, parameters, sample_interval=SAMPLE, bit_time=UI):
    """AMI_Init called through ctypes alone, for parameter strings that pyibis-ami never builds."""
    functions = CDLL(str(library))
    functions.AMI_Init.restype = c_long
    functions.AMI_Init.argtypes = [POINTER(c_double), c_long, c_long, c_double, c_double, c_char_p,
                                   POINTER(c_char_p), POINTER(c_void_p), POINTER(c_char_p)]
    row = (c_double * len(impulse))(*impulse)
    parameters_out, handle, message = c_char_p(), c_void_p(), c_char_p()
    status = functions.AMI_Init(row, len(impulse), 0, sample_interval, bit_time, parameters,
                                byref(parameters_out), byref(handle), byref(message))
    result = status, list(row), (message.value or b"").decode(), (parameters_out.value or b"").decode()
    functions.AMI_Close(handle)
    return result


def tap_reference(impulse, shift, weight, recursive=False):
    out = list(impulse)
    for n in range(shift, len(out)):
        out[n] -= weight * (out if recursive else impulse)[n - shift]
    return out


def test_known_answer_k10(library):
    out = ami.apply(IMPULSE, SAMPLE, UI, 10, library=library)
    assert out.tolist() == EXPECTED_K10


def test_known_answer_catches_shift_factor_sign_and_order():
    assert tap_reference(IMPULSE, 4, 10 / 32) == EXPECTED_K10
    wrong = [tap_reference(IMPULSE, 3, 10 / 32), tap_reference(IMPULSE, 5, 10 / 32),
             tap_reference(IMPULSE, 4, 10 / 16), tap_reference(IMPULSE, 4, 10 / 64),
             tap_reference(IMPULSE, 4, -10 / 32), tap_reference(IMPULSE, 4, 10 / 32, recursive=True)]
    for answer in wrong:
        assert answer != EXPECTED_K10


def test_lane_sampling_64_samples_a_ui_k15(library):
    # 500 ps / 64 is not exact in binary, so the ratio lands within rounding of 64
    impulse = np.zeros(256)
    impulse[10] = 1.0
    impulse[74] = 0.5
    out = ami.apply(impulse, UI / 64, UI, 15, library=library)
    expected = impulse.copy()
    expected[74] = 0.5 - 15 / 32
    expected[138] = -0.5 * 15 / 32
    assert out.tolist() == expected.tolist()


def test_k0_leaves_the_impulse_unchanged(library):
    assert ami.apply(IMPULSE, SAMPLE, UI, 0, library=library).tolist() == IMPULSE


@pytest.mark.parametrize("post_code, reason", [(16, "outside 0 to 15"), (-1, "outside 0 to 15"),
                                               (10.5, "not an integer"), (10.0, "not an integer"),
                                               ("10", "exactly one integer"), (True, "not an integer")])
def test_bad_post_code_refused(library, post_code, reason):
    with pytest.raises(ami.AmiError, match=f"returned 0: nanpam4_tx refused: .*{reason}"):
        ami.apply(IMPULSE, SAMPLE, UI, post_code, library=library)


@pytest.mark.parametrize("bit_time", [4.5 * SAMPLE, 4 * SAMPLE * (1 + 2e-6), 4 * SAMPLE * (1 - 2e-6), 0.5 * SAMPLE])
def test_bit_time_not_whole_samples_refused(library, bit_time):
    with pytest.raises(ami.AmiError, match="returned 0: .*not a whole number of samples"):
        ami.apply(IMPULSE, SAMPLE, bit_time, 10, library=library)


@pytest.mark.parametrize("sample_interval, bit_time", [(SAMPLE, -UI), (SAMPLE, 0.0), (0.0, UI),
                                                       (SAMPLE, float("nan"))])
def test_bit_time_or_sample_interval_not_positive_refused(library, sample_interval, bit_time):
    with pytest.raises(ami.AmiError, match="returned 0: .*must be positive"):
        ami.apply(IMPULSE, sample_interval, bit_time, 10, library=library)


def test_bit_time_within_tolerance_accepted(library):
    out = ami.apply(IMPULSE, SAMPLE, 4 * SAMPLE * (1 + 1e-7), 10, library=library)
    assert out.tolist() == EXPECTED_K10


def test_impulse_shorter_than_a_ui_refused(library):
    with pytest.raises(ami.AmiError, match="no longer than one UI"):
        ami.apply(IMPULSE[:4], SAMPLE, UI, 10, library=library)


@pytest.mark.parametrize("parameters, reason", [
    (b"(nanpam4_tx (post_code 10)", "garbled parameter string"),
    (b"(nanpam4_tx (post_code 10)) (post_code 3)", "garbled parameter string"),
    (b"nanpam4_tx (post_code 10)", "garbled parameter string"),
    (b"", "garbled parameter string"),
    (b"(nanpam4_tx (post_code 10 11))", "exactly one integer"),
    (b"(nanpam4_tx (post_code 10) (post_code 10))", "post_code given twice"),
    (b"(nanpam4_tx (post_code 1O))", "not an integer"),
    (b"(nanpam4_tx)", "no post_code"),
    (b"(nanpam4_rx (post_code 10))", "parameter tree of nanpam4_rx"),
])
def test_garbled_parameter_string_refused(library, parameters, reason):
    status, row, message, parameters_out = init_direct(library, IMPULSE, parameters)
    assert status == 0
    assert message.startswith("nanpam4_tx refused: ")
    assert reason in message
    assert row == IMPULSE
    assert parameters_out.startswith("(")


def test_direct_call_matches_known_answer(library):
    status, row, message, parameters_out = init_direct(library, IMPULSE, b"(nanpam4_tx (post_code 10))")
    assert (status, row) == (1, EXPECTED_K10)
    assert "post_code 10" in message
    assert parameters_out == "(nanpam4_tx)"


def test_missing_library_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="no AMI library at .*make ami builds it"):
        ami.apply(IMPULSE, SAMPLE, UI, 10, library=tmp_path / "nanpam4_ami.so")


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "nanpam4_ami.so"
    garbled.write_text("not a shared object\n")
    with pytest.raises(ami.AmiError, match="cannot load the AMI library"):
        ami.apply(IMPULSE, SAMPLE, UI, 10, library=garbled)


def test_missing_ami_fails(library, tmp_path):
    with pytest.raises(ami.AmiError, match="cannot read the AMI file"):
        ami.apply(IMPULSE, SAMPLE, UI, 10, library=library, ami=tmp_path / "nanpam4.ami")


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text[: text.index("(Model_Specific")], "cannot parse"),
    (lambda text: text.replace("(Type Boolean) (Value True)", "(Type Boolean) (Value False)"),
     "Init_Returns_Impulse must be True"),
    (lambda text: text.replace("(GetWave_Exists (Usage Info) (Type Boolean) (Value False)",
                               "(GetWave_Exists (Usage Info) (Type Boolean) (Value True)"),
     "GetWave_Exists must be False"),
    (lambda text: text.replace("(Range 0 0 15)", "(Range 0 0 31)"), "post_code must be an In Integer"),
    (lambda text: text.replace("post_code", "post_tap"), "no model-specific parameter post_code"),
    (lambda text: text.replace('(Value "PAM4")', '(Value "NRZ")'), "Modulation must be PAM4"),
])
def test_garbled_ami_fails(library, tmp_path, edit, reason):
    garbled = tmp_path / "nanpam4.ami"
    garbled.write_text(edit(ami.AMI.read_text()))
    with pytest.raises(ami.AmiError, match=reason):
        ami.apply(IMPULSE, SAMPLE, UI, 10, library=library, ami=garbled)


def test_pyibisami_reads_the_committed_ami():
    root, reserved, specific = ami.read_ami()
    assert root == "nanpam4_tx"
    assert reserved["AMI_Version"].pvalue == "7.0"
    assert specific["post_code"].pvalue == 0


def test_check_files_parses_ibs_and_ami_and_loads_library(library):
    found = ami.check_files(CASE_IBS, ami.AMI, library)
    assert found == {"component": ["nanpam4_case"], "model": "nanpam4_tx",
                     "executable": ("nanpam4_ami.so", "nanpam4.ami")}


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("[Manufacturer]  nanpam4 project\n", ""), "cannot parse"),
    (lambda text: text.replace("[Model]         nanpam4_tx", "[Model]         nanpam4_rx")
     .replace("nanpam4_tx  0.20", "nanpam4_rx  0.20"), "no \\[Model\\] nanpam4_tx"),
    (lambda text: text.replace("nanpam4_ami.so nanpam4.ami", "other_ami.so nanpam4.ami"), "names other_ami.so"),
    (lambda text: text.replace("Executable Linux_gcc_64", "Executable Windows_gcc_64"),
     "no executable for 64-bit Linux"),
    (lambda text: text + "[Pin] A5 spare nanpam4_tx\n", "warns on .*text after \\[End\\]"),
])
def test_check_files_refuses_a_bad_ibs(library, tmp_path, edit, reason):
    garbled = tmp_path / "nanpam4_case.ibs"
    garbled.write_text(edit(CASE_IBS.read_text()))
    with pytest.raises(ami.AmiError, match=reason):
        ami.check_files(garbled, ami.AMI, library)


def test_check_files_missing_ibs_fails(library, tmp_path):
    with pytest.raises(ami.AmiError, match="no IBIS file"):
        ami.check_files(tmp_path / "nanpam4.ibs", ami.AMI, library)


def test_close_frees_every_call_under_address_sanitizer(tmp_path):
    program = tmp_path / "ami_close"
    subprocess.run([shutil.which("g++") or "g++", "-std=c++17", "-O1", "-g", "-fsanitize=address",
                    "-fno-omit-frame-pointer", "-o", str(program), str(ROOT / "tests/ami_close.cpp"),
                    str(ROOT / "ami/nanpam4_ami.cpp")], check=True)
    run = subprocess.run([str(program)], capture_output=True, text=True,
                         env={"ASAN_OPTIONS": "detect_leaks=1:exitcode=23"})
    assert run.returncode == 0, run.stdout + run.stderr
    statuses = [line.split()[0] for line in run.stdout.splitlines()]
    assert statuses == ["1", "1", "0", "0", "0", "0", "0"]


def test_committed_model_loads(library):
    found = ami.check_files(ami.IBS, ami.AMI, library)
    assert found["model"] == "nanpam4_tx"
    assert found["executable"] == ("nanpam4_ami.so", "nanpam4.ami")
