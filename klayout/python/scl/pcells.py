# PCell library SG13G2_SCL
try:
    import pya as kdb
except ImportError:
    import klayout.db as kdb

from . import stick, tech
from .cells import CELLS

LIBRARY = "SG13G2_SCL"


def compile_into(name, params, layout, target):
    """Compile a cell's stick into a scratch layout, then copy it into target."""
    rules = tech.load_rules()
    layers = tech.load_layers()
    scratch = kdb.Layout()
    scratch.dbu = tech.DBU
    built = stick.Compiler(rules, layers).compile(CELLS[name].build(rules, **params), scratch)
    for index in scratch.layer_indexes():
        info = scratch.get_info(index)
        target.shapes(layout.layer(info.layer, info.datatype)).insert(built.shapes(index))


def make_pcell(name):
    module = CELLS[name]

    class SclPCell(kdb.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            for key, value in module.DEFAULTS.items():
                kind = self.TypeInt if isinstance(value, int) else self.TypeDouble
                low, high, _ = module.RANGES[key]
                span = f"{low} to {high}" if isinstance(value, int) else f"{low:.2f} to {high:.2f} um"
                self.param(key, kind, f"{key.replace('_', ' ')}, {span}", default=value)

        def display_text_impl(self):
            changed = [f"{key}={getattr(self, key)}" for key, value in module.DEFAULTS.items()
                       if getattr(self, key) != value]
            return name + (f"({', '.join(changed)})" if changed else "")

        def produce_impl(self):
            params = {key: getattr(self, key) for key in module.DEFAULTS}
            try:
                compile_into(name, params, self.layout, self.cell)
            except (stick.StickError, tech.TechError) as err:
                raise RuntimeError(f"{name} refused: {err}")

    SclPCell.__name__ = name
    return SclPCell


class SclLibrary(kdb.Library):
    def __init__(self):
        super().__init__()
        self.description = "SG13G2 subthreshold SCL cells"
        for name in sorted(CELLS):
            self.layout().register_pcell(name, make_pcell(name)())
        self.register(LIBRARY)
