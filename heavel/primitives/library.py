"""The SG13G2 template library and its laygo2 technology object."""

from laygo2.object.technology import BaseTechnology

from ..tech import LIBRARY, TECH_PARAMS, via_templates
from . import PRIMITIVES


def load_templates():
    library = via_templates()
    for template in PRIMITIVES.values():
        library.append(template)
    return library


class Sg13g2Technology(BaseTechnology):
    def __init__(self):
        super().__init__(TECH_PARAMS, libname=LIBRARY)

    def load_tech_templates(self, libname=None):
        self.tech_templates = load_templates()
        return self.tech_templates
