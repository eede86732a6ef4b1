BAND_LEFT = KEEPOUT + 3.6
BAND_RIGHT = WIDTH - KEEPOUT - 3.6
STUB = 0.16
PAD_X = 0.21
PAD_Y = 0.29
TAP_GAP = 0.8
ROW_GAP = 0.8
MR_PITCH = 1.5
LV_GAP = 0.8

Terminal = Struct.new(:net, :x, :y, :side)

# DEVICES OF THE BAND

def kind(name)
  DEVICES[name]["model"].include?("pmos") ? :p : :n
end

# A MOS of the band with its Activ edge near the channel at edge. Sources
# and drains on the row's bus net run to the bus, the others and the gate
# become terminals toward the channel. Returns [terminals, right edge].
def band_mos(cv, name, x, edge, side, bus_net, bus_y)
  device = DEVICES[name]
  count = device["fingers"]
  finger_w = (device["w"] / count).round(3)
  y0 = side == :above ? edge - finger_w : edge
  bar = side == :above ? :top : :bottom
  if device["drain"] == device["source"]
    raise "#{name} is a capacitor off the bus net" unless device["source"] == bus_net
    row, gate_x, bar_y, strap_y = Rota.mos_capacitor(cv, kind(name), finger_w, device["l"], SMALL_GAP, x, y0, bar)
    cv.box("Metal1", row.strips.first - STUB / 2.0, [bus_y, strap_y].min, row.strips.first + STUB / 2.0, [bus_y, strap_y].max)
    return [[Terminal.new(device["gate"], gate_x, bar_y, side)], row.activ[2]]
  end
  row, gate_x, bar_y = Rota.mos(cv, kind(name), finger_w, device["l"], count, SMALL_GAP, x, y0, bar)
  terminals = [Terminal.new(device["gate"], gate_x, bar_y, side)]
  row.strips.each_with_index do |sx, i|
    net = i.even? ? device["source"] : device["drain"]
    if net == bus_net
      cv.box("Metal1", sx - STUB / 2.0, [bus_y, y0].min, sx + STUB / 2.0, [bus_y, y0 + finger_w].max)
    else
      terminals << Terminal.new(net, sx, side == :above ? row.top : row.bottom, side)
    end
  end
  [terminals, row.activ[2]]
end

# The MOS resistor of the band starts at the bus, and the free end of its
# last device turns round that device's right side toward the channel.
def band_chain(cv, names, x, edge, side, bus_net, bus_y)
  first = DEVICES[names.first]
  y0 = side == :above ? edge - Rota.resistor_height(first["l"]) : edge
  raise "#{names.first} does not start on the bus net" unless first["source"] == bus_net
  chain = Rota.mos_resistor(cv, kind(names.first), first["w"], first["l"], names.size, MR_PITCH, x, y0, side == :above ? :bottom : :top)
  start_x, start_y = chain[:start]
  cv.box("Metal1", start_x - STUB / 2.0, [start_y, bus_y].min, start_x + STUB / 2.0, [start_y, bus_y].max)
  last_x, last_y = chain[:finish]
  turn_x = last_x + 0.8
  cv.box("Metal1", last_x - 0.15, last_y - 0.15, turn_x + STUB / 2.0, last_y + 0.15)
  terminals = [Terminal.new(first["gate"], *chain[:gate], side), Terminal.new(DEVICES[names.last]["drain"], turn_x, last_y, side)]
  [terminals, turn_x + STUB / 2.0]
end

def place_row(items, edge, side, bus_net, bus_y, reserved, fixed = [])
  x = BAND_LEFT
  terminals = []
  scratch = CV.layout.create_cell("scratch")
  trial = Rota::Canvas.new(CV.layout, scratch)
  items.each do |item|
    names = item.is_a?(Array) ? item : [item]
    next if names.any? { |name| !DEVICES.key?(name) }
    draw = lambda do |cv, at|
      names.size > 1 ? band_chain(cv, names, at, edge, side, bus_net, bus_y) : band_mos(cv, names.first, at, edge, side, bus_net, bus_y)
    end
    shift = (0..400).map { |i| x + i * 0.05 }.find do |at|
      next false if reserved.any? { |gap| at < gap[1] && draw.call(trial, at)[1] > gap[0] }
      found, = draw.call(trial, at)
      scratch.clear
      channel_order(fixed + terminals + found, false)
    end
    scratch.clear
    raise "no place in the band row for #{names.join(' ')}" unless shift
    found, right = draw.call(CV, shift)
    terminals += found
    x = right + ROW_GAP
  end
  scratch.delete
  raise "band row runs past #{BAND_RIGHT}: #{x}" if x - ROW_GAP > BAND_RIGHT
  terminals
end

def band_height(items)
  items.map do |item|
    names = item.is_a?(Array) ? item : [item]
    next 0 unless names.all? { |name| DEVICES.key?(name) }
    device = DEVICES[names.first]
    names.size > 1 ? Rota.resistor_height(device["l"]) : device["w"] / device["fingers"]
  end.max
end

# CHANNEL

# Every net gets a track of its own. A terminal from below that lies close to
# a terminal from above must end on the lower track, or their Metal1 would
# meet; those pairs and the riser order fix the track order.
def channel_order(terminals, strict = true)
  nets = (terminals.map(&:net) + RISER.keys).uniq
  after = Hash.new { |hash, key| hash[key] = [] }
  terminals.each do |low|
    next unless low.side == :above
    terminals.each do |high|
      next unless high.side == :below && high.net != low.net
      after[low.net] << high.net if (low.x - high.x).abs < PAD_X + STUB + 0.3
    end
  end
  RISER_ORDER.each { |lower, upper| after[lower] << upper }
  order = []
  state = {}
  visit = lambda do |net|
    if state[net] == :open
      raise "channel order has a loop through #{net}" if strict
      return false
    end
    return true if state[net] == :done
    state[net] = :open
    after[net].uniq.each { |upper| return false unless visit.call(upper) }
    state[net] = :done
    order.unshift(net)
    true
  end
  nets.sort.each { |net| return false unless visit.call(net) }
  strict ? order : true
end

def route_channel(terminals, bottom, top)
  order = channel_order(terminals)
  first = bottom + TRACK_PITCH
  raise "channel needs #{order.size} tracks and has room for #{((top - first) / TRACK_PITCH).floor + 1}" if first + (order.size - 1) * TRACK_PITCH > top
  tracks = {}
  order.each_with_index { |net, i| tracks[net] = first + i * TRACK_PITCH }

  tracks.each do |net, y|
    xs = terminals.select { |t| t.net == net }.map(&:x)
    xs << RISER[net] if RISER.key?(net)
    m2(net, xs.min - 0.15, y - TRACK / 2.0, xs.max + 0.15, y + TRACK / 2.0)
  end
  # a terminal close to one of its own net shares that one's cut
  cut_at = Hash.new { |hash, key| hash[key] = [] }
  terminals.sort_by(&:x).each do |t|
    y = tracks[t.net]
    CV.box("Metal1", t.x - STUB / 2.0, [t.y, y].min, t.x + STUB / 2.0, [t.y, y].max)
    near = cut_at[t.net].find { |x| (t.x - x).abs < 0.6 }
    if near
      CV.box("Metal1", [near, t.x].min - PAD_X / 2.0, y - PAD_Y / 2.0, [near, t.x].max + PAD_X / 2.0, y + PAD_Y / 2.0)
    else
      CV.box("Metal1", t.x - PAD_X / 2.0, y - PAD_Y / 2.0, t.x + PAD_X / 2.0, y + PAD_Y / 2.0)
      CV.box("Via1", t.x - 0.095, y - 0.095, t.x + 0.095, y + 0.095)
      cut_at[t.net] << t.x
    end
  end
  tracks
end

RISER_ORDER = [["ngate", "ntie"], ["pgate", "ptie"]]

def channel_nets
  nets = %w[c2p c2pb iovss iovdd ngate ntie pgate ptie]
  DEVICES.each_value do |device|
    next if device["name"] =~ /^M[NP](DRV|OFF|IN)$/
    nets += [device["gate"], device["drain"], device["source"]]
  end
  nets.uniq.reject { |net| net =~ /^mr\d_\d$/ }
end

# UPPER BAND

# The stages of one buffer chain, first to last, as many as the netlist has
def chain(kind, prefix)
  DEVICES.keys.grep(/^#{kind}#{prefix}\d+$/).sort_by { |name| name[/\d+$/].to_i }
end

def upper_band(ring_top)
  lower = [["MR1a", "MR1b", "MR1c", "MR1d"], "MC2", *chain("MP", "NB").reverse, "MPLA", "MPLB", *chain("MP", "PB"), "MDP"]
  upper = ["MDN", ["MR2a", "MR2b", "MR2c", "MR2d"], "MC1", "MK2", *chain("MN", "NB").reverse, "MNLA", "MNLB", *chain("MN", "PB")]

  # lower row, PMOS in an iovdd well over an ntap bus
  well_bottom = ring_top + Rota::NWELL_OVER + 0.1
  tap_y0 = well_bottom + Rota::NWELL_OVER
  tap_y1 = tap_y0 + RING
  Rota.tap(CV, :n, BAND_LEFT, tap_y0, BAND_RIGHT, tap_y1)
  low_bottom = tap_y1 + TAP_GAP
  low_top = low_bottom + band_height(lower)

  # nets that enter the channel through gaps kept free in the two rows
  c2p_x = C2P["x0"] + 0.145
  c2pb_x = c2p_x + 1.0
  iovss_x = c2p_x + 2.0
  iovdd_x = WIDTH * 0.66
  ring_x = iovdd_x + 1.2
  entries = lambda do |bottom, top|
    [Terminal.new("c2p", c2p_x, top, :below), Terminal.new("c2pb", c2pb_x, top, :below),
     Terminal.new("iovss", iovss_x, top, :below), Terminal.new("iovdd", iovdd_x, bottom, :above),
     Terminal.new("iovss", ring_x, bottom, :above)]
  end
  low = place_row(lower, low_top, :above, "iovdd", tap_y1, [[iovdd_x - 0.6, ring_x + 0.6]], entries.call(0, 0))
  CV.box("Metal1", iovdd_x - 0.15, tap_y0, iovdd_x + 0.15, tap_y1)
  well_top = low_top + Rota::NWELL_OVER
  CV.box("NWell", BAND_LEFT - Rota::NWELL_OVER, well_bottom, BAND_RIGHT + Rota::NWELL_OVER, well_top)

  # channel and upper row, NMOS under a ptap bus
  channel_bottom = low_top + Rota::BAR_GAP + Rota::BAR + 0.3
  count = channel_nets.size
  up_bottom = [channel_bottom + (count + 2) * TRACK_PITCH + Rota::BAR_GAP + Rota::BAR + 0.6, well_top + 1.0].max
  up_top = up_bottom + band_height(upper)
  rail = KIT["rails"].find { |r| r["net"] == "iovss" && r["layer"] == "Metal3" && r["y1"] > up_top }
  bus_y0 = [up_top + TAP_GAP, rail["y0"] + 1.0].max
  raise "the ptap bus at #{bus_y0} misses the iovss rail" if bus_y0 + RING > rail["y1"] - 0.5
  bus_y1 = bus_y0 + RING
  Rota.tap(CV, :p, BAND_LEFT, bus_y0, BAND_RIGHT, bus_y1)
  high = place_row(upper, up_bottom, :below, "iovss", bus_y0, [[c2p_x - 0.6, iovss_x + 0.6]], entries.call(0, 0) + low)
  Rota.thick_oxide(CV, BAND_LEFT - 1.0, ring_top, BAND_RIGHT + 1.0, bus_y1 + 0.1)

  # inverter and supply verticals through the upper row
  channel_top = up_bottom - Rota::BAR_GAP - Rota::BAR - 0.3
  via1("iovss", ring_x, ring_top - RING / 2.0)
  m2("iovss", ring_x - 0.145, ring_top - RING / 2.0, ring_x + 0.145, low_bottom - 0.3)
  via1("iovss", ring_x, low_bottom - 0.3)
  via1("iovss", iovss_x, bus_y0 + RING / 2.0)
  m2("iovss", iovss_x - 0.145, channel_top - 0.145, iovss_x + 0.145, bus_y0 + RING / 2.0)
  via1("iovss", iovss_x, channel_top)
  via1("iovdd", iovdd_x, (tap_y0 + tap_y1) / 2.0)
  m2("iovdd", iovdd_x - 0.145, (tap_y0 + tap_y1) / 2.0, iovdd_x + 0.145, low_bottom - 0.3)
  via1("iovdd", iovdd_x, low_bottom - 0.3)
  inverter(c2p_x, c2pb_x, channel_top, bus_y1)

  tracks = route_channel(low + high + entries.call(low_bottom - 0.3, channel_top), channel_bottom, channel_top - 0.3)
  EXITS.each do |net, y|
    m2(net, RISER[net] - 0.15, y, RISER[net] + 0.15, tracks[net] + TRACK / 2.0)
  end
  %w[nhold phold].each do |net|
    next unless tracks.key?(net)
    xs = (low + high).select { |t| t.net == net }.map(&:x)
    CV.label("Metal2", net, (xs.min + xs.max) / 2.0, tracks[net])
  end

  # ptap bus to iovss and ntap bus to iovdd
  found = Rota.stack_region(CV, 0, 2, clear_of_others("iovss", box_region(BAND_LEFT, bus_y0, BAND_RIGHT, bus_y1) & $rails[["iovss", "Metal3"]]))
  found &&= Rota.stack_region(CV, 0, 2, clear_of_others("iovdd", box_region(BAND_LEFT, tap_y0, BAND_RIGHT, tap_y1) & $rails[["iovdd", "Metal3"]]))
  raise "a band bus has no cuts to its rail" unless found
end

# The input inverter sits at the core edge, under the vss and vdd rails.
def inverter(c2p_x, c2pb_x, channel_top, bus_top)
  x = c2p_x + 3.0
  l = DEVICES["MNIN"]["l"]
  ny = bus_top + 2.0
  nw = DEVICES["MNIN"]["w"]
  pw = DEVICES["MPIN"]["w"]
  py = 150.0
  nrow = Rota.mos_row(CV, :n, nw, l, 1, LV_GAP, x, ny)
  prow = Rota.mos_row(CV, :p, pw, l, 1, LV_GAP, x, py)
  gx = nrow.gates.first
  Rota.gate(CV, gx, l, ny - Rota::ENDCAP, py + pw + Rota::ENDCAP)
  gate_y = 145.0
  CV.box("GatPoly", gx - 0.15, gate_y - 0.15, gx + 0.15, gate_y + 0.15)
  CV.box("Cont", gx - 0.08, gate_y - 0.08, gx + 0.08, gate_y + 0.08)
  CV.box("Metal1", gx - 0.15, gate_y - 0.15, gx + 0.15, gate_y + 0.15)
  via1("c2p", gx, gate_y)
  m2("c2p", c2p_x - 0.145, gate_y - 0.145, gx + 0.145, gate_y + 0.145)
  m2("c2p", c2p_x - 0.145, channel_top - 0.145, c2p_x + 0.145, C2P["y1"])

  # drains joined, and on to the c2pb vertical
  source_x, drain_x = nrow.strips
  CV.box("Metal1", drain_x - 0.08, nrow.bottom, drain_x + 0.08, prow.top)
  drain_y = ny + nw / 2.0
  via1("c2pb", drain_x, drain_y)
  m2("c2pb", c2pb_x - 0.145, drain_y - 0.145, drain_x + 0.145, drain_y + 0.145)
  m2("c2pb", c2pb_x - 0.145, channel_top - 0.145, c2pb_x + 0.145, drain_y + 0.145)
  via1("c2p", c2p_x, channel_top)
  via1("c2pb", c2pb_x, channel_top)

  # sources to vss and vdd, with the pmos well tap on vdd
  CV.box("Metal1", source_x - 0.15, nrow.bottom, source_x + 0.15, 142.0)
  Rota.stack(CV, 0, 2, source_x - 0.3, 140.6, source_x + 0.3, 142.0)
  tap_y0 = py + pw + 0.6
  Rota.tap(CV, :n, x, tap_y0, x + 1.73, tap_y0 + RING)
  CV.box("Metal1", source_x - 0.15, prow.bottom, source_x + 0.15, 162.0)
  Rota.stack(CV, 0, 2, source_x - 0.3, 160.6, source_x + 0.3, 162.0)
  CV.box("NWell", x - 0.5, py - 0.5, x + 1.73 + 0.5, tap_y0 + RING + 0.5)
  CV.label("Metal1", "vss", source_x, 141.3)
  CV.label("Metal1", "vdd", source_x, 161.3)
end
