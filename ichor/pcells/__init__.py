# ==================================================================================================
#  __init__.py
#  ICHOR PCell library and its registration
# ==================================================================================================
import klayout.db as db

from .column import Column
from .contacts import Contacts
from .frame import Frame

LIB_NAME = "ICHOR"


class IchorLibrary(db.Library):
    def __init__(self):
        self.description = "ICHOR ichor7t PCells for IHP SG13G2"
        self.layout().dbu = 0.001
        self.layout().register_pcell("Column", Column())
        self.layout().register_pcell("Contacts", Contacts())
        self.layout().register_pcell("Frame", Frame())
        self.register(LIB_NAME)


_lib = None


def register():
    global _lib
    if _lib is None:
        _lib = IchorLibrary()
    return _lib
