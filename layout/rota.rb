require "json"
load File.join(File.dirname(__FILE__), "devices.rb")

# INPUTS

ROOT = File.expand_path("..", File.dirname(__FILE__))
raise "usage: klayout -b -r layout/rota.rb -rd cell=NAME -rd out=FILE.gds" unless $cell && $out
text = IO.popen(["python3", "-m", "rota.template", $cell], chdir: ROOT, &:read)
raise "rota.template failed for #{$cell}" unless $?.success?
SPEC = JSON.parse(text)
KIT = SPEC["kit"]
TEMPLATE = SPEC["template"]
CELL = SPEC["cell"]
DEVICES = SPEC["devices"]

WIDTH = TEMPLATE["footprint"]["pitch"]
HEIGHT = KIT["height"]
KEEPOUT = TEMPLATE["footprint"]["keepout"]
FINGER_W = TEMPLATE["finger"]["w"]
FINGER_L = TEMPLATE["finger"]["l"]
ARRAY = TEMPLATE["output_array"]
SOURCE_STRIP = ARRAY["source_strip"]
DRAIN_STRIP = ARRAY["drain_strip"]
DRAIN_LINE = ARRAY["drain_line"]
STRAP = 0.5
# wide enough for two columns of Via1 on each drain strip
DRAIN_METAL = 0.9
TIE_SPACE = 0.3
RING = 0.6
RING_INNER_GAP = 0.8
RING_GAP = 1.5
TRACK = 0.24
TRACK_PITCH = 0.5
SMALL_GAP = 0.5
NMOS_Y = 8.0
PMOS_Y = 70.5
PAD_BUS = [61.0, 63.5]
# where rails of one net on stacked layers meet
PATCHES = [10.0, 40.0, 70.0]

layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell($cell)
CV = Rota::Canvas.new(layout, top)

# Metal shapes per net on Metal2, so later cuts can keep clear of other nets
$metal2 = Hash.new { |hash, key| hash[key] = RBA::Region.new }

def m2(net, x0, y0, x1, y1)
  box = CV.box("Metal2", x0, y0, x1, y1)
  $metal2[net].insert(box)
end

def via1(net, x, y)
  raise "no room for a Via1 of #{net} at #{x}, #{y}" unless Rota.stack(CV, 0, 1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
  $metal2[net].insert(RBA::Box.new(CV.um(x - 0.145), CV.um(y - 0.145), CV.um(x + 0.145), CV.um(y + 0.145)))
end

def spread(count, chosen)
  return [] if chosen <= 0
  (0...chosen).map { |k| ((k + 0.5) * count / chosen.to_f - 0.5).round }
end

# OUTPUT FINGER ROWS

# One row of output fingers with its gate heads above the Activ (heads :up)
# or below it. Undriven fingers are contacted on the first tier and driven
# ones on the second, so the two gate buses can run side by side in Metal1.
def finger_row(type, x0, ya, count, driven, heads)
  row = Rota.mos_row(CV, type, FINGER_W, FINGER_L, count, SOURCE_STRIP, x0, ya,
                     metal_width: STRAP, drain_gap: DRAIN_STRIP, drain_metal: DRAIN_METAL)
  sign = heads == :up ? 1 : -1
  edge = heads == :up ? ya + FINGER_W : ya
  far = heads == :up ? ya - Rota::ENDCAP : ya + FINGER_W + Rota::ENDCAP
  tier1 = edge + sign * (0.30 + Rota::CONT / 2.0)
  tier2 = edge + sign * (0.86 + Rota::CONT / 2.0)
  row.gates.each_with_index do |gx, i|
    level = driven.include?(i) ? tier2 : tier1
    Rota.gate(CV, gx, FINGER_L, far, level + sign * (Rota::CONT / 2.0 + Rota::CONT_POLY))
    Rota.poly_contact(CV, gx, level, FINGER_L)
  end
  left = x0 - 1.0
  right = row.activ[2] + 1.0
  {
    row: row, tier1: tier1, tier2: tier2, left: left, right: right,
    bus1: [left, tier1 - 0.13, right, tier1 + 0.13],
    bus2: [left + 0.5, tier2 - 0.13, right - 0.5, tier2 + 0.13]
  }
end

# Straps the strips: drains get a Metal2 line from y_from to y_to, sources a
# short strap with cuts up to Metal3 where their rail lies above.
def strip_straps(row, drain_from, drain_to, source_net)
  lines = []
  row.strips.each_with_index do |sx, i|
    y0, y1 = row.activ[1] + 0.07, row.activ[3] - 0.07
    metal = i.odd? ? DRAIN_METAL : STRAP
    Rota.stack(CV, 0, 1, sx - metal / 2.0, y0, sx + metal / 2.0, y1, plain: true)
    if i.odd?
      m2("pad", sx - DRAIN_LINE / 2.0, drain_from, sx + DRAIN_LINE / 2.0, drain_to)
      lines << sx
    else
      m2(source_net, sx - STRAP / 2.0, y0, sx + STRAP / 2.0, y1)
      Rota.stack_region(CV, 1, 2, box_region(sx - STRAP / 2.0, y0, sx + STRAP / 2.0, y1) & $rails[[source_net, "Metal3"]])
    end
  end
  lines
end

def box_region(x0, y0, x1, y1)
  RBA::Region.new(RBA::Box.new(CV.um(x0), CV.um(y0), CV.um(x1), CV.um(y1)))
end

# Where cuts of net may go on Metal2 without coming near another net
def clear_of_others(net, area)
  others = RBA::Region.new
  $metal2.each { |other, shapes| others += shapes unless other == net }
  area - others.sized(CV.um(0.3))
end

# Stacks from a ring's Metal1 up to the Metal3 rail of its net
def ring_cuts(net, ring)
  x0, y0, x1, y1 = ring
  region = box_region(x0, y0, x1, y1) - box_region(x0 + RING, y0 + RING, x1 - RING, y1 - RING)
  Rota.stack_region(CV, 0, 2, clear_of_others(net, region & $rails[[net, "Metal3"]]))
end

# FILL AND CORNER

# They carry only rails and taps, so the run ends once spacers.rb has drawn them
unless CELL["kind"] == "output"
  load File.join(File.dirname(__FILE__), "spacers.rb")
  layout.write($out)
  exit
end

# CELL OUTLINE, RAILS AND PINS

CV.box("prBoundary", 0, 0, WIDTH, HEIGHT)
$rails = Hash.new { |hash, key| hash[key] = RBA::Region.new }
KIT["rails"].each do |rail|
  CV.pin(rail["layer"], 0, rail["y0"], WIDTH, rail["y1"], rail["net"])
  $rails[[rail["net"], rail["layer"]]] += box_region(0, rail["y0"], WIDTH, rail["y1"])
end
KIT["pad"].each do |pin|
  CV.pin(pin["layer"], pin["x0"], pin["y0"], pin["x1"], pin["y1"], "pad")
end
pad = KIT["pad"].find { |pin| pin["layer"] == "Metal2" }
Rota.stack(CV, 1, 6, pad["x0"], pad["y0"], pad["x1"], pad["y1"])
$metal2["pad"].insert(box_region(pad["x0"], pad["y0"], pad["x1"], pad["y1"]).bbox)
KIT["c2p"].each do |pin|
  CV.pin(pin["layer"], pin["x0"], pin["y0"], pin["x1"], pin["y1"], "c2p")
end
C2P = KIT["c2p"].find { |pin| pin["layer"] == "Metal2" }
c2p_top = KIT["c2p"].find { |pin| pin["layer"] == "Metal3" }
Rota.stack(CV, 1, 2, [C2P["x0"], c2p_top["x0"]].max, c2p_top["y0"], [C2P["x1"], c2p_top["x1"]].min, c2p_top["y1"])

# rails of one net on stacked layers meet through patches of cuts
(2...6).each do |level|
  $rails.keys.map(&:first).uniq.each do |net|
    shared = $rails[[net, Rota::METALS[level]]] & $rails[[net, Rota::METALS[level + 1]]]
    PATCHES.each do |x|
      Rota.stack_region(CV, level, level + 1, shared & box_region(x - 3.0, 0, x + 3.0, HEIGHT))
    end
  end
end

# NMOS ARRAY

n_total = TEMPLATE["fingers"]["nmos"]
p_total = TEMPLATE["fingers"]["pmos"]
n_driven = spread(n_total, CELL["nmos_driven"])
p_driven = spread(p_total, CELL["pmos_driven"])

n_width = Rota.row_width(FINGER_L, n_total, SOURCE_STRIP, DRAIN_STRIP)
x0n = ((WIDTH - n_width) / 2.0 / 0.005).round * 0.005
nrow = finger_row(:n, x0n, NMOS_Y, n_total, n_driven, :up)
CV.box("Metal1", *nrow[:bus1])
CV.box("Metal1", *nrow[:bus2])
n_lines = strip_straps(nrow[:row], KIT["pad"].map { |p| p["y0"] }.min, PAD_BUS[1], "iovss")

# gate buses leave the array to the left on Metal2
RISER = { "ntie" => KEEPOUT + 1.0, "ngate" => KEEPOUT + 2.2, "ptie" => WIDTH - KEEPOUT - 1.0, "pgate" => WIDTH - KEEPOUT - 2.2 }
via1("ntie", nrow[:bus1][0] + 0.2, nrow[:tier1])
via1("ngate", nrow[:bus2][0] + 0.2, nrow[:tier2])
m2("ntie", RISER["ntie"] - 0.15, nrow[:tier1] - 0.145, nrow[:bus1][0] + 0.345, nrow[:tier1] + 0.145)
m2("ngate", RISER["ngate"] - 0.15, nrow[:tier2] - 0.145, nrow[:bus2][0] + 0.345, nrow[:tier2] + 0.145)
CV.label("Metal1", "ntie", nrow[:bus1][0] + 1.0, nrow[:tier1])
CV.label("Metal1", "ngate", nrow[:bus2][0] + 1.0, nrow[:tier2])

n_box = [nrow[:left], NMOS_Y - Rota::ENDCAP, nrow[:right], nrow[:tier2] + 0.3]
inner = [n_box[0] - RING_INNER_GAP - RING, n_box[1] - RING_INNER_GAP - RING, n_box[2] + RING_INNER_GAP + RING, n_box[3] + RING_INNER_GAP + RING]
outer = [inner[0] - RING_GAP - RING, inner[1] - RING_GAP - RING, inner[2] + RING_GAP + RING, inner[3] + RING_GAP + RING]
Rota.ring(CV, :p, *inner, RING)
Rota.ring(CV, :n, *outer, RING)
Rota.thick_oxide(CV, outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)

# PMOS ARRAY

a_count = (p_total + 1) / 2
b_count = p_total - a_count
a_driven = p_driven.select { |i| i < a_count }
b_driven = p_driven.select { |i| i >= a_count }.map { |i| i - a_count }
p_width = Rota.row_width(FINGER_L, a_count, SOURCE_STRIP, DRAIN_STRIP)
x0p = ((WIDTH - p_width) / 2.0 / 0.005).round * 0.005
arow = finger_row(:p, x0p, PMOS_Y, a_count, a_driven, :up)
yb = arow[:tier2] + 0.13 + 0.86 + Rota::CONT / 2.0 - 0.13
brow = finger_row(:p, x0p, yb, b_count, b_driven, :down)
CV.box("Metal1", *arow[:bus1])
CV.box("Metal1", *brow[:bus1])
CV.box("Metal1", arow[:bus2][0], arow[:bus2][1], arow[:bus2][2] + 0.5, arow[:bus2][3])

top_drain = yb + FINGER_W - 0.07
p_lines = strip_straps(arow[:row], PAD_BUS[0], top_drain, "iovdd")
p_lines += strip_straps(brow[:row], PAD_BUS[0], top_drain, "iovdd")
pad_left, pad_right = (n_lines + p_lines).minmax
m2("pad", pad_left - DRAIN_LINE / 2.0, PAD_BUS[0], pad_right + DRAIN_LINE / 2.0, PAD_BUS[1])

# the two ptie buses join on the left, both gate buses leave on the right
via1("ptie", arow[:bus1][0] + 0.2, arow[:tier1])
via1("ptie", brow[:bus1][0] + 0.2, brow[:tier1])
m2("ptie", arow[:bus1][0] + 0.055, arow[:tier1], arow[:bus1][0] + 0.345, brow[:tier1])
via1("ptie", arow[:bus1][2] - 0.2, arow[:tier1])
via1("pgate", arow[:bus2][2] + 0.3, arow[:tier2])
m2("ptie", arow[:bus1][2] - 0.345, arow[:tier1] - 0.145, RISER["ptie"] + 0.15, arow[:tier1] + 0.145)
m2("pgate", arow[:bus2][2] + 0.155, arow[:tier2] - 0.145, RISER["pgate"] + 0.15, arow[:tier2] + 0.145)
CV.label("Metal1", "ptie", arow[:bus1][0] + 1.0, arow[:tier1])
CV.label("Metal1", "pgate", arow[:bus2][0] + 1.0, arow[:tier2])

p_box = [arow[:left], PMOS_Y - Rota::ENDCAP, arow[:right], yb + FINGER_W + Rota::ENDCAP]
pinner = [p_box[0] - RING_INNER_GAP - RING, p_box[1] - RING_INNER_GAP - RING, p_box[2] + RING_INNER_GAP + RING, p_box[3] + RING_INNER_GAP + RING]
pouter = [pinner[0] - RING_GAP - RING, pinner[1] - RING_GAP - RING, pinner[2] + RING_GAP + RING, pinner[3] + RING_GAP + RING]
Rota.ring(CV, :n, *pinner, RING)
Rota.ring(CV, :p, *pouter, RING)
CV.box("NWell", pinner[0] - Rota::NWELL_OVER, pinner[1] - Rota::NWELL_OVER, pinner[2] + Rota::NWELL_OVER, pinner[3] + Rota::NWELL_OVER)
Rota.thick_oxide(CV, pouter[0] - 0.3, pouter[1] - 0.3, pouter[2] + 0.3, pouter[3] + 0.3)

# RING TIES

# Each outer ring reaches its rail through a strap beside each end of the pad
# bus. The NMOS ring's straps rise to the iovdd rail and the PMOS ring's drop
# over both iovss rails below it, so the pairs run side by side and never
# cross, and the two iovss rails meet in metal inside the cell.
iovdd_bottom = KIT["rails"].select { |r| r["net"] == "iovdd" && r["layer"] == "Metal3" }.map { |r| r["y0"] }.min
bus_left = pad_left - DRAIN_LINE / 2.0
bus_right = pad_right + DRAIN_LINE / 2.0
strap_bottom = [nrow[:tier1], nrow[:tier2]].max + 0.145 + TIE_SPACE
nmos_reach = iovdd_bottom + 4.0
pmos_reach = [arow[:tier1], arow[:tier2]].min - 0.145 - TIE_SPACE

def tie(net, metal1, strap)
  CV.box("Metal1", *metal1)
  m2(net, *strap)
  x0, y0, x1, y1 = strap
  raise "no Via1 under the #{net} strap at #{x0}" unless Rota.stack(CV, 0, 1, x0, [y0, metal1[1]].max, x1, [y1, metal1[3]].min)
  raise "no Via2 on the #{net} strap at #{x0}" unless Rota.stack_region(CV, 1, 2, box_region(*strap) & $rails[[net, "Metal3"]])
end

# left of the pad bus
pmos_left = [RISER["ngate"] + 0.15 + TIE_SPACE, pouter[0] + RING]
nmos_left = [pmos_left[1] + TIE_SPACE, bus_left - TIE_SPACE]
tie("iovss", [pmos_left[0], pouter[1], pouter[0] + RING, pouter[3]], [pmos_left[0], strap_bottom, pmos_left[1], pouter[3]])
tie("iovdd", [nmos_left[0], strap_bottom, outer[0] + RING, outer[3]], [nmos_left[0], strap_bottom, nmos_left[1], nmos_reach])

# right of the pad bus
pmos_right = [pouter[2] - RING - TIE_SPACE, RISER["pgate"] - 0.15 - TIE_SPACE]
nmos_right = [bus_right + TIE_SPACE, pmos_right[0] - TIE_SPACE]
tie("iovdd", [outer[2] - RING, outer[1], nmos_right[1], outer[3]], [nmos_right[0], outer[1], nmos_right[1], nmos_reach])
tie("iovss", [pmos_right[0], pouter[1], pmos_right[1], pouter[3]], [pmos_right[0], strap_bottom, pmos_right[1], pmos_reach])

# UPPER BAND
EXITS = { "ntie" => nrow[:tier1] - 0.145, "ngate" => nrow[:tier2] - 0.145, "ptie" => arow[:tier1] - 0.145, "pgate" => arow[:tier2] - 0.145 }
load File.join(File.dirname(__FILE__), "band.rb")
upper_band(pouter[3])

# RING CUTS

raise "a ring has no cuts to its rail" unless ring_cuts("iovss", inner) && ring_cuts("iovdd", pinner)

layout.write($out)
