from aarcell.rules import ParameterError
from aarcell.templates import render
from aarcell.layout import Layout, BuildError
from aarcell.guard_ring import GuardRing

__all__ = ["ParameterError", "BuildError", "render", "Layout", "GuardRing"]
