# EXTBlock hints in the Magic scripts

The kit's Magic deck writes rppd without its EXTBlock layer, so layout/draw.tcl collects one box per resistor and hands them to Magic as the property MASKHINTS_EXTBLOCK when the cell is written. After the bank redraw, bank_hb came out of Magic with EXTBlock over one of its six resistors only, and LVS found a single rppd (`signoff extract signoff/tankcore.toml bank_hb`, on the drawing in build/work/layout2/dev). The same property set twice before the GDS is written gives every box, in all five cells, so finish sets it twice. A test cell with the hints but little drawn metal (build/work/layout2/dev/exp, cells t4 and t6) also shows Magic clipping the hints about 45 um outside the drawn shapes, so the hints must lie within the cell's own drawing.
