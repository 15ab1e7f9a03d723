# ============================================================================
# standin.py  Minimal hdl21 stand-in for the plain writer
# ============================================================================

from dataclasses import dataclass, field
from decimal import Decimal

TERMINALS = ("d", "g", "s", "b")


# ----------------------------------------------------------------------------
# Prefixed values
# ----------------------------------------------------------------------------

class Prefix:
    def __init__(self, value: int):
        self.value = value

    def __rmul__(self, number) -> "Prefixed":
        return Prefixed(Decimal(str(number)), self)


@dataclass(frozen=True)
class Prefixed:
    number: Decimal
    prefix: Prefix


µ = Prefix(-6)


# ----------------------------------------------------------------------------
# Signals and modules
# ----------------------------------------------------------------------------

class Signal:
    def __init__(self, direction: str | None = None):
        self.name = None
        self.direction = direction


def Input() -> Signal:
    return Signal("input")


def Output() -> Signal:
    return Signal("output")


def Inout() -> Signal:
    return Signal("inout")


@dataclass
class Module:
    name:      str
    ports:     dict = field(default_factory=dict)
    signals:   dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)


def module(cls) -> Module:
    result = Module(cls.__name__)
    for key, value in vars(cls).items():
        if isinstance(value, Signal):
            value.name = key
            group = result.ports if value.direction else result.signals
            group[key] = value
        elif isinstance(value, Instance):
            value.name = key
            result.instances[key] = value
    return result


# ----------------------------------------------------------------------------
# Thick-oxide devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class IhpMosHvParams:
    w:  Prefixed
    l:  Prefixed
    ng: int = 1
    m:  int = 1


@dataclass(frozen=True)
class Port:
    name: str


@dataclass
class Instance:
    of:    "ExternalModuleCall"
    conns: dict
    name:  str | None = None


@dataclass
class ExternalModuleCall:
    module: "ExternalModule"
    params: IhpMosHvParams

    def __call__(self, **conns) -> Instance:
        return Instance(self, conns)


class ExternalModule:
    def __init__(self, name: str):
        self.name = name
        self.port_list = [Port(terminal) for terminal in TERMINALS]

    def __call__(self, params: IhpMosHvParams) -> ExternalModuleCall:
        return ExternalModuleCall(self, params)


HV_NMOS = ExternalModule("sg13_hv_nmos")
HV_PMOS = ExternalModule("sg13_hv_pmos")
