import ctypes
import re
import time

import numpy as np

LIBRARY = "libngspice.so.0"

# Lines of ngspice's output that void a run.
FAILURE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Unable to find definition|Unknown model type|^Too (few|many) parameters")


class SimulationFailed(Exception):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice library session: a mismatch sample keeps its draws across alterparam and reset."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.failures = []
        self.exited = False
        self.lines = []
        self._callbacks = (_SEND_CHAR(self._output), _SEND_STAT(self._status), _EXIT(self._exit))
        self.library = ctypes.CDLL(LIBRARY)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  None, None, None, None)

    def _output(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.write(line + "\n")
        self.lines.append(line)
        if FAILURE.search(line):
            self.failures.append(line.strip())
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = True
        self.failures.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self.log.write(f"> {text}    [{time.process_time():.2f} s]\n")
        self.log.flush()
        self.lines = []
        self.library.ngSpice_Command(text.encode())
        if self.failures:
            raise SimulationFailed(f"'{text}': {self.failures[0]}")
        return self.lines

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SimulationFailed(f"no vector {name}")
        vector = info.contents
        if vector.real:
            return np.ctypeslib.as_array(vector.real, (vector.length,)).copy()
        data = np.ctypeslib.as_array(ctypes.cast(vector.complex, ctypes.POINTER(ctypes.c_double)),
                                     (2 * vector.length,))
        return data[0::2] + 1j * data[1::2]

    def close(self):
        self.log.close()
