import textwrap
from pathlib import Path

DECK = (Path(__file__).resolve().parent / "cases" / "rc_divider.sp").read_text()


def session_code(body):
    return textwrap.dedent("""
        from bumtbf import kit
        from bumtbf.spice import Session, SpiceError
        session = Session("run", kit.pdk_root(), kit.kit_path("spiceinit"))
        session.load("rc.sp", {deck!r})
    """).format(deck=DECK) + textwrap.dedent(body)


def test_run_reads_vectors(run_python):
    # by hand: out(1 ns) = exp(-1) after the ramp, then 1 - (1 - exp(-1)) exp(-4) = 0.9884 at 5 ns
    result = run_python(session_code("""
        time = session.run({}, "tran 10p 5n", stop=5e-9)
        out = session.vector("out")
        print(len(time) == len(out), round(out[-1], 3))
    """))
    assert result.stdout.split() == ["True", "0.988"]


def test_early_stop_raises(run_python):
    result = run_python(session_code("""
        try:
            session.run({}, "tran 10p 5n", stop=6e-9)
        except SpiceError as error:
            print("raised", error)
    """))
    assert "raised analysis ended" in result.stdout


def test_singular_circuit_raises(run_python):
    result = run_python("""
from bumtbf import kit
from bumtbf.spice import Session, SpiceError
session = Session("run", kit.pdk_root(), kit.kit_path("spiceinit"))
session.load("loop.sp", "* two sources in parallel\\nv1 a 0 1\\nv2 a 0 2\\nr1 a 0 1k\\n.end\\n")
try:
    session.run({}, "tran 10p 1n", stop=1e-9)
except SpiceError as error:
    print("raised")
""")
    assert "raised" in result.stdout


def test_missing_vector_and_parameter_raise(run_python):
    result = run_python(session_code("""
        session.run({}, "tran 10p 5n", stop=5e-9)
        for action in (lambda: session.vector("nosuch"), lambda: session.run({"nosuch": 1}, "tran 10p 5n")):
            try:
                action()
            except SpiceError:
                print("raised")
    """))
    assert result.stdout.split() == ["raised", "raised"]


def test_deck_error_raises(run_python):
    result = run_python("""
from bumtbf import kit
from bumtbf.spice import Session, SpiceError
session = Session("run", kit.pdk_root(), kit.kit_path("spiceinit"))
try:
    session.load("bad.sp", "* bad\\n.include nosuch.sp\\n.end\\n")
except SpiceError:
    print("raised")
""")
    assert "raised" in result.stdout
