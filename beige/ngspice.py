import ctypes
import ctypes.util
import os
import tempfile

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"

ERROR_MARKERS = (
    "error:",
    "could not find",
    "unknown subckt",
    "circuit not parsed",
    "no circuit loaded",
    "aren't any circuits loaded",
    "unable to find definition of model",
    "unknown model type",
    "no such command",
    "no such vector",
    "no such device",
    "is not available",
    "simulation interrupted",
)
CONVERGENCE_MARKERS = (
    "doanalyses",
    "simulation(s) aborted",
    "timestep too small",
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
    "iteration limit reached",
    "transient op failed",
)
REFUSED_COMMANDS = ("quit", "exit", "bg_")
REPORT_LINES = 60

VECTOR_COMPLEX = 2


class SpiceError(RuntimeError):
    pass


class ComplexValue(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ComplexValue)),
        ("v_length", ctypes.c_int),
    ]


SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

# libngspice keeps its circuits, plots and callbacks in process globals
state = {"session": None}


def find_library():
    path = ctypes.util.find_library("ngspice")
    if path is None and os.path.exists(LIBRARY):
        path = LIBRARY
    if path is None:
        raise SpiceError("libngspice not found")
    try:
        library = ctypes.CDLL(path)
    except OSError as failure:
        raise SpiceError(f"libngspice could not be loaded: {failure}") from failure

    library.ngSpice_Init.argtypes = [
        SendChar, SendStat, ControlledExit, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p
    ]
    library.ngSpice_Init.restype = ctypes.c_int
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.restype = ctypes.c_int
    library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    library.ngSpice_Circ.restype = ctypes.c_int
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
    library.ngSpice_CurPlot.argtypes = []
    library.ngSpice_CurPlot.restype = ctypes.c_char_p
    library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    return library


def failure(line):
    if line.startswith("Error"):
        return True
    lowered = line.lower()
    return any(marker in lowered for marker in ERROR_MARKERS + CONVERGENCE_MARKERS)


def number(value):
    if isinstance(value, (int, float, np.integer, np.floating)):
        return f"{float(value):.15g}"
    return str(value)


class OperatingPoint:
    """Values of one op plot, read by any name that ngspice resolves, such as v(out), i(vdd) or @n.xm.nsg13_lv_nmos[gm]."""

    def __init__(self, session, plot):
        self.session = session
        self.plot = plot

    def __getitem__(self, name):
        values = self.session.vector(f"{self.plot}.{name}")
        return complex(values[0]) if np.iscomplexobj(values) else float(values[0])

    def __contains__(self, name):
        try:
            self[name]
        except SpiceError:
            return False
        return True

    def keys(self):
        return self.session.vectors(self.plot)

    def __iter__(self):
        return iter(self.keys())

    def __len__(self):
        return len(self.keys())

    def items(self):
        return [(name, self[name]) for name in self.keys()]


class Session:
    """One ngspice session in this process, so one mismatch sample of a die.

    libngspice keeps global state, so a process holds exactly one Session.
    A second one raises SpiceError, and a new die needs a new process.
    """

    def __init__(self, osdi=(), init=()):
        if state["session"] is not None:
            raise SpiceError("libngspice is already in use by a Session of this process")
        self.library = find_library()
        state["session"] = self

        self.lines = []
        self.exit = None
        self.log = None
        self.callbacks = (SendChar(self.receive), SendStat(self.status), ControlledExit(self.exited))

        # ngSpice_nospiceinit crashes in this build, so the start runs in an empty folder with HOME
        # pointing there to keep a stray .spiceinit from loading models behind the caller
        folder = os.getcwd()
        home = os.environ.get("HOME")
        with tempfile.TemporaryDirectory() as empty:
            os.chdir(empty)
            os.environ["HOME"] = empty
            try:
                started = self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
            finally:
                os.chdir(folder)
                if home is None:
                    os.environ.pop("HOME", None)
                else:
                    os.environ["HOME"] = home
        if started != 0:
            raise SpiceError(f"ngSpice_Init returned {started}")

        self.command("set num_threads=1")
        for path in osdi:
            if not os.path.isfile(path):
                raise SpiceError(f"osdi file {path} not found")
            self.command(f"osdi {path}")
        for line in init:
            self.command(line)

    # callbacks

    def receive(self, text, identity, user):
        for line in text.decode(errors="replace").splitlines():
            for prefix in ("stdout ", "stderr "):
                if line.startswith(prefix):
                    line = line[len(prefix):]
                    break
            self.lines.append(line)
            if self.log is not None:
                self.log.write(line + "\n")
        return 0

    def status(self, text, identity, user):
        return 0

    def exited(self, status, unload, requested, identity, user):
        self.exit = status
        self.lines.append(f"ngspice exit {status}")
        return 0

    # checks

    def alive(self):
        if self.exit is not None:
            raise SpiceError(f"ngspice has exited with status {self.exit}")

    def check(self, start, action, returned=0):
        printed = self.lines[start:]
        problem = next((line for line in printed if failure(line)), None)
        if problem is None and self.exit is not None:
            problem = f"ngspice exited with status {self.exit}"
        if problem is None and returned != 0:
            problem = f"ngspice returned {returned}"
        if problem is not None:
            transcript = "\n".join(printed[-REPORT_LINES:])
            raise SpiceError(f"{action}: {problem.strip()}\n{transcript}")
        return printed

    # circuit and commands

    def load(self, deck):
        self.alive()
        lines = deck.strip().splitlines()
        if len(lines) < 2 or lines[-1].strip().lower() != ".end":
            raise SpiceError("a deck needs a title line and must end with .end")

        start = len(self.lines)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        returned = self.library.ngSpice_Circ(array)
        self.check(start, "load", returned)

    def command(self, text):
        self.alive()
        text = text.strip()
        if text.lower().startswith(REFUSED_COMMANDS):
            # quit drops every circuit and plot and asks the caller to detach the library, so the process ends instead
            raise SpiceError(f"command {text!r} is not run in a shared session")

        start = len(self.lines)
        returned = self.library.ngSpice_Command(text.encode())
        return self.check(start, text, returned)

    def plot(self):
        self.alive()
        name = self.library.ngSpice_CurPlot()
        if not name:
            raise SpiceError("ngspice has no current plot")
        return name.decode()

    def vectors(self, plot=None):
        self.alive()
        plot = plot or self.plot()
        names = self.library.ngSpice_AllVecs(plot.encode())
        result = []
        index = 0
        while names and names[index]:
            result.append(names[index].decode())
            index += 1
        return result

    def vector(self, name):
        self.alive()

        # ngGet_Vec_Info fills one static record, so the data is copied before any other call
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"vector {name} not found in plot {self.plot()}")
        record = info.contents
        length = record.v_length
        if length <= 0:
            raise SpiceError(f"vector {name} is empty")

        if record.v_flags & VECTOR_COMPLEX and record.v_compdata:
            pairs = np.ctypeslib.as_array(ctypes.cast(record.v_compdata, ctypes.POINTER(ctypes.c_double)), (length, 2))
            return pairs[:, 0] + 1j * pairs[:, 1]
        if record.v_realdata:
            return np.ctypeslib.as_array(record.v_realdata, (length,)).copy()
        raise SpiceError(f"vector {name} has no data")

    # helpers

    def op(self):
        self.command("op")
        return OperatingPoint(self, self.plot())

    def alter(self, source, value):
        self.command(f"alter {source} dc={number(value)}")

    def set_temp(self, celsius):
        # the option belongs to the loaded circuit, and the next load() goes back to the deck's own .temp
        self.command(f"option temp={number(celsius)}")

    def output(self):
        return list(self.lines)

    def log_to(self, path):
        if self.log is not None:
            self.log.close()
        self.log = open(path, "w", buffering=1)
        self.log.writelines(line + "\n" for line in self.lines)
