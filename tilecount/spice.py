"""ngspice as a shared library, for searches that run many analyses on one loaded circuit"""

import ctypes
import math
import os
import re
from pathlib import Path

import numpy as np

from .waves import MeasureError

LIBRARY = "libngspice.so.0"

# what ngspice prints when a command or an analysis went wrong
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|interrupted due to error|"
                   r"iteration limit reached|no such vector|unable to find definition", re.I | re.M)

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class Spice:
    """One ngspice of this process, with its printed output kept as a log in folder/NAME.log.

    ngspice can be started once in a process, so there is one instance at a time.
    """

    _library = None
    _callbacks = None
    _output = []
    _exits = []

    def __init__(self, folder, name):
        self.log_path = Path(folder) / f"{name}.log"
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise MeasureError(f"{self.folder}: no such folder")
        self.log_path.write_text("")
        self._written = 0
        if Spice._library is None:
            library = ctypes.CDLL(LIBRARY)
            library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
            library.ngSpice_CurPlot.restype = ctypes.c_char_p
            library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
            Spice._callbacks = (_SEND_CHAR(Spice._print), _SEND_STAT(Spice._status), _EXIT(Spice._exit),
                                _THREAD(Spice._thread))
            if library.ngSpice_Init(Spice._callbacks[0], Spice._callbacks[1], Spice._callbacks[2], None, None,
                                    Spice._callbacks[3], None) != 0:
                raise MeasureError("ngspice could not be started as a library")
            Spice._library = library

            # The library reads a .spiceinit only from the working folder, so read the one of the
            # run's own folder, which loads the kit's compiled models, as ngspice -b does.
            folder = os.environ.get("SPICE_USERINIT_DIR")
            if folder and not Path(".spiceinit").is_file():
                init = Path(folder) / ".spiceinit"
                if not init.is_file():
                    raise MeasureError(f"{init}: no such file")
                self.command(f"source {init}")
        Spice._output.clear()
        self._written = 0
        self.command("set num_threads=1")

    @staticmethod
    def _print(text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        Spice._output.append(line)
        return 0

    @staticmethod
    def _status(text, ident, user):
        return 0

    @staticmethod
    def _exit(status, unload, quit, ident, user):
        Spice._exits.append(status)
        return 0

    @staticmethod
    def _thread(running, ident, user):
        return 0

    def _write_log(self):
        with open(self.log_path, "a") as log:
            log.write("".join(line + "\n" for line in Spice._output[self._written:]))
        self._written = len(Spice._output)

    def command(self, text, allow=None):
        """Run one ngspice command. Any error that it prints fails, except lines matching allow."""
        start = len(Spice._output)
        Spice._output.append(f"> {text}")
        status = Spice._library.ngSpice_Command(text.encode())
        self._write_log()
        if Spice._exits:
            raise MeasureError(f"ngspice quit on '{text}'; see {self.log_path}")
        printed = Spice._output[start + 1:]
        for line in printed:
            if ERROR.search(line) and not (allow and re.search(allow, line, re.I)):
                raise MeasureError(f"ngspice on '{text}': {line.strip()}; see {self.log_path}")
        if status != 0:
            raise MeasureError(f"ngspice refused '{text}'; see {self.log_path}")
        return printed

    def load(self, name, text):
        """Write text as folder/NAME.cir and load it as the current circuit; what ngspice printed."""
        path = self.folder / f"{name}.cir"
        path.write_text(text)
        printed = self.command(f"source {path}")
        if not Spice._library.ngSpice_CurPlot():
            raise MeasureError(f"{path} loaded no circuit")
        return "\n".join(printed)

    def vector(self, name):
        """A real vector of the current plot, as a numpy array. A missing or non-finite one fails."""
        pointer = Spice._library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise MeasureError(f"no vector {name} in the current plot")
        vector = pointer.contents
        if not vector.real or vector.length < 1:
            raise MeasureError(f"vector {name} is empty or not real")
        values = np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"vector {name} holds values that are not finite")
        return values

    def value(self, name):
        """The first value of a vector, as a float."""
        return float(self.vector(name)[0])

    def names(self):
        """Names of the vectors in the current plot."""
        plot = Spice._library.ngSpice_CurPlot()
        names = Spice._library.ngSpice_AllVecs(plot)
        found = []
        index = 0
        while names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def node_voltages(self):
        """{node: voltage} of the current plot, after an operating point."""
        voltages = {}
        for name in self.names():
            if "#" in name or name in ("time", "v-sweep", "i-sweep", "frequency"):
                continue
            value = self.value(name)
            if not math.isfinite(value):
                raise MeasureError(f"node {name} is not finite")
            voltages[name] = value
        if not voltages:
            raise MeasureError("the plot holds no node voltages")
        return voltages
