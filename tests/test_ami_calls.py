"""Bad calls of the AMI library, each in a child process."""

import json
import math
import resource
import signal
import subprocess
import sys

import pytest

from dasher import ami

DRIVER = r'''
import ctypes
import json
import math
import sys
from ctypes import POINTER, c_char_p, c_double, c_long, c_void_p

library = ctypes.CDLL(sys.argv[1])
library.AMI_Init.restype = c_long
library.AMI_Init.argtypes = [POINTER(c_double), c_long, c_long, c_double, c_double, c_char_p,
                             POINTER(c_char_p), POINTER(c_void_p), POINTER(c_char_p)]
library.AMI_GetWave.restype = c_long
library.AMI_GetWave.argtypes = [POINTER(c_double), c_long, POINTER(c_double), POINTER(c_char_p), c_void_p]
library.AMI_Close.restype = c_long
library.AMI_Close.argtypes = [c_void_p]

PARAMETERS = b"(dasher_rx (poles 1) (tau_ps 16.0) (delay_ps 3.0))"
IMPULSE = [0.0] * 10 + [1e12] + [0.0] * 89
results = {}


def text(pointer):
    return None if pointer.value is None else pointer.value.decode()


def init(impulse=IMPULSE, rows=None, aggressors=0, sample=1e-12, bit_time=125e-12, parameters=PARAMETERS,
         handle=True):
    matrix = None if impulse is None else (c_double * len(impulse))(*impulse)
    rows = len(impulse) // (aggressors + 1) if rows is None else rows
    memory = c_void_p()
    out = c_char_p()
    message = c_char_p()
    result = library.AMI_Init(matrix, rows, aggressors, sample, bit_time, parameters, ctypes.byref(out),
                              ctypes.byref(memory) if handle else None, ctypes.byref(message))
    return {"result": result, "message": text(message), "out": text(out), "handle": memory.value,
            "matrix": None if matrix is None else list(matrix)}


def get_wave(handle, wave, size=None):
    buffer = None if wave is None else (c_double * len(wave))(*wave)
    clocks = (c_double * 8)(0.5)
    out = c_char_p()
    result = library.AMI_GetWave(buffer, len(wave) if size is None else size, clocks, ctypes.byref(out), handle)
    return {"result": result, "out": text(out), "clock": clocks[0],
            "wave": None if buffer is None else list(buffer)}


def close(handle):
    return {"result": library.AMI_Close(handle)}


def report(**values):
    results.update(values)

'''

REPORT = "\nprint(json.dumps(results))\n"
MEMORY = 2 << 30      # bytes of address space for a child


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return ami.build(tmp_path_factory.mktemp("ami"))


def limit_memory():
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY, MEMORY))


def run_calls(library, calls):
    """Run the calls against the library in a child and return what they reported."""
    # Cap the child's address space, so a library that tries a huge delay
    # line fails inside the child instead of loading the shared machine.
    child = subprocess.run([sys.executable, "-c", DRIVER + calls + REPORT, str(library)], capture_output=True,
                           text=True, timeout=120, check=False, preexec_fn=limit_memory)
    if child.returncode < 0:
        name = signal.Signals(-child.returncode).name
        pytest.fail(f"the child died of {name}:\n{child.stderr[-2000:]}")
    assert child.returncode == 0, f"the child exited with {child.returncode}:\n{child.stderr[-2000:]}"
    results = json.loads(child.stdout.splitlines()[-1])
    print(f"\nchild ran {calls.strip()!r}: " + ", ".join(f"{key} {value.get('result')}"
                                                         for key, value in results.items()))
    return results


def refused_init(library, calls, problem):
    call = run_calls(library, calls)["init"]
    assert call["result"] == 0
    assert call["handle"] is None
    assert call["message"].startswith("dasher_rx: AMI_Init failed: ")
    assert problem in call["message"]
    return call


def refused_wave(call, problem):
    assert call["result"] == 0
    assert call["out"].startswith('(dasher_rx (Message "dasher_rx: AMI_GetWave failed: ')
    assert call["out"].endswith('"))')
    assert problem in call["out"]


# Good calls

def test_good_calls_pass_in_a_child(library):
    results = run_calls(library, """
first = init()
report(init=first, wave=get_wave(first["handle"], [0.2] * 50), close=close(first["handle"]))
""")
    assert results["init"]["result"] == 1
    assert results["init"]["message"] == ("dasher_rx: 1 pole(s) of 16.000 ps, delay 3.000 ps, "
                                          "sample interval 1.0000 ps")
    assert results["init"]["out"] == "(dasher_rx)"
    assert results["init"]["handle"]
    matrix = results["init"]["matrix"]
    assert matrix[12] == 0.0 and matrix[13] > 0.0
    assert matrix[50] / matrix[49] == pytest.approx(math.exp(-1 / 16), rel=1e-9)
    assert sum(matrix) * 1e-12 == pytest.approx(1.0, rel=0.01)
    assert results["wave"]["result"] == 1
    assert results["wave"]["out"] == "(dasher_rx)"
    assert results["wave"]["clock"] == -1.0
    assert results["wave"]["wave"] == pytest.approx([0.2] * 50, abs=1e-15)
    assert results["close"]["result"] == 1


def test_refused_wave_leaves_the_model_running(library):
    results = run_calls(library, """
first = init()
report(bad=get_wave(first["handle"], [0.2, math.nan, 0.2]), good=get_wave(first["handle"], [0.2] * 5),
       close=close(first["handle"]))
""")
    refused_wave(results["bad"], "NaN at sample 1")
    assert results["bad"]["wave"] == pytest.approx([0.2, float("nan"), 0.2], nan_ok=True)
    assert results["good"]["result"] == 1
    assert results["good"]["wave"] == pytest.approx([0.2] * 5, abs=1e-15)
    assert results["close"]["result"] == 1


# AMI_Init

@pytest.mark.parametrize("value,problem", [("math.nan", "NaN at sample 7 of column 1"),
                                           ("math.inf", "an infinite value at sample 7 of column 1"),
                                           ("-math.inf", "an infinite value at sample 7 of column 1")])
def test_init_refuses_a_non_finite_impulse(library, value, problem):
    call = refused_init(library, f"""
impulse = IMPULSE * 2
impulse[107] = {value}
report(init=init(impulse=impulse, aggressors=1))
""", problem)
    assert call["matrix"][:100] == [0.0] * 10 + [1e12] + [0.0] * 89


@pytest.mark.parametrize("sample,problem", [(0.0, "the sample interval must be positive"),
                                            (-1e-12, "the sample interval must be positive"),
                                            ("math.nan", "the sample interval must be positive"),
                                            (1e-21, "the sample interval 1e-21 s is under 0.01 ps"),
                                            (9e-15, "the sample interval 9e-15 s is under 0.01 ps")])
def test_init_refuses_a_bad_sample_interval(library, sample, problem):
    refused_init(library, f"report(init=init(sample={sample}))", problem)


def test_init_refuses_too_many_samples_a_ui(library):
    refused_init(library, "report(init=init(sample=2e-14, bit_time=1e-6))",
                 "the sample interval 2e-14 s gives more than 1e7 samples a UI")


@pytest.mark.parametrize("bit_time,problem", [(0.0, "the bit time must be positive"),
                                              (-125e-12, "the bit time must be positive"),
                                              ("math.inf", "the bit time must be positive"),
                                              (1e-3, "the bit time 0.001 s lies outside 1 ps to 1 us"),
                                              (5e-13, "the bit time 5e-13 s lies outside 1 ps to 1 us")])
def test_init_refuses_a_bad_bit_time(library, bit_time, problem):
    refused_init(library, f"report(init=init(bit_time={bit_time}))", problem)


@pytest.mark.parametrize("rows", [0, -5])
def test_init_refuses_a_row_size_below_one(library, rows):
    refused_init(library, f"report(init=init(rows={rows}))", f"the row size must be positive, not {rows}")


def test_init_refuses_negative_aggressors(library):
    refused_init(library, "report(init=init(aggressors=-1, rows=100))",
                 "the number of aggressors must not be negative, not -1")


def test_init_refuses_a_delay_of_too_many_samples(library):
    refused_init(library, "report(init=init(sample=1e-13, bit_time=1e-6, "
                          "parameters=b'(dasher_rx (poles 1) (tau_ps 16.0) (delay_ps 1.5e6))'))",
                 "parameter delay_ps spans more than 1e7 samples")


@pytest.mark.parametrize("argument,problem", [("impulse=None, rows=100", "no impulse response was passed"),
                                              ("parameters=None", "no parameter string was passed"),
                                              ("handle=False", "no memory handle was passed")])
def test_init_refuses_a_null_pointer(library, argument, problem):
    call = run_calls(library, f"report(init=init({argument}))")["init"]
    assert call["result"] == 0
    assert call["message"].startswith("dasher_rx: AMI_Init failed: ")
    assert problem in call["message"]


# A planted bug: a copy of the source without the sample interval limits
# reaches a delay line longer than a vector can hold.
def test_init_reports_an_exception(tmp_path):
    text = ami.SOURCE.read_text()
    planted = text
    for limit in ("MAX_DELAY_SAMPLES = 1e7", "MIN_SAMPLE = 1e-14", "MAX_SAMPLES_PER_UI = 1e7"):
        assert limit in planted
        planted = planted.replace(limit, limit.split("=")[0] + "= " + ("0.0" if "MIN" in limit else "1e300"))
    source = tmp_path / "planted.cpp"
    source.write_text(planted)
    library = ami.build(tmp_path, source)
    refused_init(library, "report(init=init(sample=5e-27, "
                          "parameters=b'(dasher_rx (poles 1) (tau_ps 16.0) (delay_ps 10000))'))", "vector")


# AMI_GetWave and AMI_Close

@pytest.mark.parametrize("value,problem", [("math.nan", "the wave holds NaN at sample 3"),
                                           ("math.inf", "the wave holds an infinite value at sample 3")])
def test_getwave_refuses_a_non_finite_wave(library, value, problem):
    results = run_calls(library, f"""
first = init()
report(wave=get_wave(first["handle"], [0.1, 0.1, 0.1, {value}, 0.1]), close=close(first["handle"]))
""")
    refused_wave(results["wave"], problem)
    assert results["wave"]["wave"][:3] == [0.1, 0.1, 0.1]
    assert results["wave"]["clock"] == 0.5
    assert results["close"]["result"] == 1


def test_getwave_refuses_a_null_wave(library):
    results = run_calls(library, """
first = init()
report(wave=get_wave(first["handle"], None, size=10))
""")
    refused_wave(results["wave"], "no wave was passed")


def test_getwave_refuses_a_negative_size(library):
    results = run_calls(library, """
first = init()
report(wave=get_wave(first["handle"], [0.1] * 4, size=-4))
""")
    refused_wave(results["wave"], "the wave size must not be negative, not -4")


def test_second_close_is_refused(library):
    results = run_calls(library, """
first = init()
report(first=close(first["handle"]), second=close(first["handle"]))
""")
    assert results["first"]["result"] == 1
    assert results["second"]["result"] == 0


def test_getwave_after_close_is_refused(library):
    results = run_calls(library, """
first = init()
closed = close(first["handle"])
second = init()
report(closed=closed, wave=get_wave(first["handle"], [0.1] * 4), live=get_wave(second["handle"], [0.1] * 4))
""")
    assert results["closed"]["result"] == 1
    refused_wave(results["wave"], "not one that AMI_Init returned and AMI_Close left open")
    assert results["wave"]["wave"] == [0.1] * 4
    assert results["live"]["result"] == 1


@pytest.mark.parametrize("handle", ["ctypes.addressof(buffer)", "None"])
def test_unknown_handle_is_refused(library, handle):
    results = run_calls(library, f"""
buffer = (c_double * 64)(0.25)
report(wave=get_wave({handle}, [0.1] * 4), close=close({handle}), buffer={{"result": list(buffer)}})
""")
    refused_wave(results["wave"], "not one that AMI_Init returned and AMI_Close left open")
    assert results["close"]["result"] == 0
    assert results["buffer"]["result"] == [0.25] + [0.0] * 63


def test_failed_init_gives_no_handle_to_close(library):
    results = run_calls(library, """
failed = init(sample=0.0)
report(init=failed, close=close(failed["handle"]))
""")
    assert results["init"]["result"] == 0
    assert results["init"]["out"] == "(dasher_rx)"
    assert results["close"]["result"] == 0
