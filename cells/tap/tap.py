"""tap layout source: the template's tie cell. NWell tie (N+ Activ) under the VDD rail, substrate tie (P+ Activ
in pSD) above the VSS rail; the pSD band has a hole around the NWell tie. OpenROAD's tapcell places it in the rows and as the end cap."""
FRAME = {"sites": 2, "psd": True, "ties": True}
