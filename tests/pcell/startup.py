import pya

layout = pya.Layout()
loaded = "avrow" in pya.Library.library_names()
cell = layout.create_cell("AvTie", "avrow", {"level": "lo"}) if loaded else None
print(f"STARTUP {loaded} {cell.name if cell else '-'}")
