# ============================================================================
# progress.py  Runs done of the total, by condition
# ============================================================================

import sys
import threading


class Progress:
    """Counts of runs done and asked for, printed one line a finished run."""

    def __init__(self, name: str, unit: str = "runs", stream=None):
        self.name = name
        self.unit = unit
        self.stream = stream
        self.totals = {}
        self.done = {}
        self.phase = ""
        self._lock = threading.Lock()

    def expect(self, label: str, count: int, phase: str = "") -> None:
        """count more runs of the condition label, in a named phase of the study."""
        if count < 0:
            raise ValueError(f"{self.name}: {count} runs asked for at {label}")
        with self._lock:
            self.totals[label] = self.totals.get(label, 0) + count
            self.done.setdefault(label, 0)
            self.phase = phase

    def finish(self, label: str, count: int = 1) -> str:
        with self._lock:
            if label not in self.totals:
                raise KeyError(f"{self.name}: a run at {label}, which was never asked for")
            if self.done[label] + count > self.totals[label]:
                raise ValueError(f"{self.name}: more runs done at {label} than were asked for")
            self.done[label] += count
            line = self.line(label)
        print(line, file=self.stream or sys.stderr, flush=True)
        return line

    def line(self, label: str) -> str:
        total, done = sum(self.totals.values()), sum(self.done.values())
        phase = f" ({self.phase})" if self.phase else ""
        return (f"{self.name}{phase}: {label} {self.done[label]} of {self.totals[label]} {self.unit}, "
                f"{done} of {total} in all")

    def counted(self, label: str, count: int, function, *arguments):
        """Run function(*arguments) and count count runs of label done when it returns."""
        value = function(*arguments)
        self.finish(label, count)
        return value
