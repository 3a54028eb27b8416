"""Layout generators of the primitives, writing Magic Tcl and SPICE views."""

from .magic import GeneratorError

__all__ = ["GeneratorError"]
