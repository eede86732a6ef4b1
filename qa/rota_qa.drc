require "fileutils"

RAILS = %w[iovss iovdd vss vdd]
PAD = "pad"

$failures = []
$cell_name = "unread"

def flag(rule, message, box = nil)
  $failures << [rule, message, box]
end

def place(box)
  return "" unless box
  format(" at (%.3f, %.3f)", box.center.x, box.center.y)
end

# REPORT

# The report is written before the deck exits, whatever stopped it, so a run
# that could not read its input still leaves the reason in the report.
def finish
  if $report
    database = RBA::ReportDatabase.new("rota_qa")
    database.generator = "qa/rota_qa.drc"
    database.original_file = $input.to_s
    database.top_cell_name = $cell_name
    cell = database.create_cell($cell_name)
    $failures.each do |rule, message, box|
      category = database.category_by_path(rule) || database.create_category(rule)
      item = database.create_item(cell.rdb_id, category.rdb_id)
      item.add_value(box) if box
      item.add_value(message)
    end
    FileUtils.mkdir_p(File.dirname($report))
    database.save($report)
  end

  $failures.each do |rule, message, box|
    puts "rota_qa: FAIL #{rule} in #{$cell_name}#{place(box)}: #{message}"
  end
  if $failures.empty?
    puts "rota_qa: PASS #{$cell_name}"
    exit 0
  end
  puts "rota_qa: FAIL #{$cell_name}, #{$failures.size} item(s)"
  exit 1
end

# INPUT

flag("input", "no report file given (-rd report=FILE)") unless $report
if !$input
  flag("input", "no input given (-rd input=GDS)")
elsif !File.file?($input)
  flag("input", "input #{$input} does not exist")
else
  layout = RBA::Layout.new
  begin
    layout.read($input)
    tops = layout.top_cells
    if $cell
      $cell_name = $cell
      flag("input", "input #{$input} has no cell #{$cell}") unless layout.has_cell?($cell)
    elsif tops.size == 1
      $cell_name = tops.first.name
    else
      flag("input", "input #{$input} has #{tops.size} top cells, and no -rd cell=NAME picks one")
    end
  rescue => error
    flag("input", "input #{$input} is not a readable layout: #{error.message.lines.first.strip}")
  end
end
finish unless $failures.empty?

source($input, $cell_name)

# LAYERS

activ = input(1, 0)
gatpoly = input(5, 0)
cont = input(6, 0)
psd_drawn = input(14, 0)
nwell = input(31, 0)
thick_oxide = input(44, 0)
metals = [[8, 19], [10, 29], [30, 49], [50, 66], [67, 125], [126, 133], [134, nil]].map do |metal, via|
  [input(metal, 0), labels(metal, 25), via && input(via, 0)]
end

# DEVICE LAYERS

# As the kit's LVS deck derives them, less its resistor, diode and RF markers,
# which no output cell draws

nactiv = activ - psd_drawn
pactiv = activ & psd_drawn
gate = gatpoly & activ
ngate = nactiv & gate
pgate = pactiv & gate
nsd = (nactiv - nwell).interacting(ngate) - ngate
psd = (pactiv & nwell).interacting(pgate) - pgate
ntap = (nactiv & nwell) - gatpoly
ptap = (pactiv - nwell) - gatpoly

# Diffusion that no gate crosses is only a diode to the body, but in silicon
# it joins every contact on it, so the deck treats it as a conductor
gateless = (nactiv - nwell).not_interacting(ngate) + (pactiv & nwell).not_interacting(pgate)

# NETLIST

# Taps join their metal only and the devices have no bulk terminal, so a ring
# takes the net of its own straps and the substrate does not join iovss to vss.
def wire(netter, diffusions, cont, metals)
  diffusions.each { |layer| netter.connect(layer, cont) }
  netter.connect(cont, metals[0][0])
  metals.each_with_index do |(metal, text, via), level|
    netter.connect(metal, text)
    next unless via
    netter.connect(metal, via)
    netter.connect(via, metals[level + 1][0])
  end
end

wire(self, [gatpoly, nsd, psd, ntap, ptap, gateless], cont, metals)

{ "sg13_lv_nmos" => [ngate - thick_oxide, nsd], "sg13_hv_nmos" => [ngate & thick_oxide, nsd],
  "sg13_lv_pmos" => [pgate - thick_oxide, psd], "sg13_hv_pmos" => [pgate & thick_oxide, psd] }.each do |name, (channel, diffusion)|
  extract_devices(mos3(name), { "SD" => diffusion, "G" => channel, "tS" => diffusion, "tD" => diffusion, "tG" => gatpoly })
end

circuit = netlist.circuit_by_name($cell_name)
extraction = l2n_data

def names(net)
  net ? net.name.to_s.split(",").map(&:strip) : []
end

def label(net)
  names(net).empty? ? "unnamed" : names(net).join(",")
end

def nets_named(circuit, name)
  circuit ? circuit.each_net.select { |net| names(net).include?(name) } : []
end

def shapes(extraction, nets, layer)
  region = RBA::Region.new
  nets.each { |net| region += extraction.shapes_of_net(net, layer.data, true) }
  region.merged
end

def dbox(box)
  box.to_dtype(dbu)
end

pads = nets_named(circuit, PAD)
if pads.empty?
  flag("pad_label", "no net carries the #{PAD} label")
  finish
end
pad_ids = pads.map(&:cluster_id)

# UNDRIVEN GATES

# A gate on a rail with its finger on the pad is exactly the tie that the dfg
# network replaces, so it fails whatever kind of MOS carries it.
fingers = Hash.new(0)
gate_nets = {}
circuit.each_device do |device|
  next unless device.device_class.name =~ /_(n|p)mos$/
  sides = %w[S D].map { |terminal| device.net_for_terminal(terminal) }
  next unless sides.any? { |net| net && pad_ids.include?(net.cluster_id) }
  gate = device.net_for_terminal("G")
  gate_names = names(gate)
  fingers["#{device.device_class.name} #{gate_names.empty? ? 'unnamed' : gate_names.join(',')}"] += 1
  rail = gate_names & RAILS
  gate_nets[gate.cluster_id] = gate if gate && rail.empty?
  next if rail.empty?
  at = device.trans.disp
  flag("gate_on_rail", "gate of an output #{device.device_class.name} is on #{rail.join(', ')}",
       RBA::DBox.new(at.x - 0.3, at.y - 0.3, at.x + 0.3, at.y + 0.3))
end

counts = fingers.sort.map { |key, count| "#{count} #{key}" }
puts "rota_qa: #{$cell_name} fingers on #{PAD} by kind and gate net: #{counts.empty? ? 'none' : counts.join(', ')}"

# GATES ON THE BODY

# The deck joins no tap to the body, so a gate net that carries a tap would
# pass gate_on_rail. A ptap ties the gate to the substrate, which the iovss
# rings tap, and an ntap ties it to a well that a rail tap holds.
rail_taps = RAILS.to_h { |rail| [rail, shapes(extraction, nets_named(circuit, rail), ntap)] }
gate_nets.each_value do |net|
  shapes(extraction, [net], ptap).each do |tap|
    flag("gate_on_body", "gate net #{label(net)} of an output finger has a ptap, which ties it to the substrate", dbox(tap.bbox))
  end
  shapes(extraction, [net], ntap).each do |tap|
    wells = nwell.data.interacting(RBA::Region.new(tap))
    rails = RAILS.reject { |rail| rail_taps[rail].interacting(wells).is_empty? }
    next if rails.empty?
    flag("gate_on_body", "gate net #{label(net)} of an output finger has an ntap in an NWell that holds a tap on #{rails.join(', ')}",
         dbox(tap.bbox))
  end
end

# GATELESS DIFFUSION

# A second extraction joins nets through metal, poly, source and drain only,
# and tells which nets of the metal each gateless diffusion joins. A diode's
# contacts share one net.
metal_view = netter
wire(metal_view, [gatpoly, nsd, psd], cont, metals)
metal_nets = metal_view.l2n_data
gateless.data.each do |polygon|
  region = RBA::Region.new(polygon)
  joined = (cont.data & region).each.map { |contact| metal_nets.probe_net(metals[0][0].data, contact.bbox.center) }
  joined = joined.compact.uniq(&:cluster_id)
  next if joined.size < 2
  nets = joined.map { |net| label(net) }.sort
  flag("diffusion_short", "diffusion with no gate joins #{nets[0..-2].join(', ')} and #{nets[-1]}", dbox(polygon.bbox))
end

# OUTPUT ARRAYS AND THEIR RINGS

def holes(polygon)
  RBA::Region.new(polygon).holes
end

def enclosing(rings, shape)
  rings.each.select { |ring| (shape - holes(ring)).is_empty? }
end

def um(value)
  format("%.3f", value * dbu)
end

# RING TIES

# A ring counts where a contact under its own Metal1 lies within TIE_REACH of
# it in x and in y, the square that sizing a contact gives. Our rings need
# 0.230 um at most. The kit's PMOS ptap field needs 0.783 um, where its
# contact array leaves 1.565 um free at both cell edges. 1 um keeps both with
# margin and fails a ring whose contacts stop for more than 2 um.
TIE_REACH = 1.0
REACH = (TIE_REACH / dbu).round

Ring = Struct.new(:polygon, :untied, :reach)

# Contacts grow in two steps, since the first merges an array of them into a
# few polygons and makes the second quick on the kit's contact fields
STEP = (0.1 / dbu).round

def cover(own, grown, reach)
  reach <= STEP ? own.sized(reach) : grown.sized(reach - STEP)
end

def judge(polygons, contacts, judged)
  polygons.map do |polygon|
    judged[polygon.to_s] ||= begin
      region = RBA::Region.new(polygon)
      own = (contacts & region).merged
      grown = own.sized(STEP)
      untied = region - cover(own, grown, REACH)
      Ring.new(polygon, untied, untied.is_empty? ? widest_reach(region, own, grown) : nil)
    end
  end
end

# Smallest reach in dbu that ties every point of a tied ring
def widest_reach(region, own, grown)
  low, high = 0, REACH
  while low < high
    middle = (low + high) / 2
    if (region - cover(own, grown, middle)).is_empty?
      high = middle
    else
      low = middle + 1
    end
  end
  low
end

def untied_stretch(rings)
  largest = rings.flat_map { |ring| ring.untied.each.to_a }.max_by(&:area)
  box = dbox(largest.bbox)
  ["a stretch of #{format('%.3f x %.3f', box.width, box.height)} um lies farther than #{format('%.3f', TIE_REACH)} um " \
   "from any contact under its Metal1", box]
end

TAP_NETS = { "ptap" => "iovss", "ntap" => "iovdd" }
taps = {}
contacts = {}
{ "ptap" => ptap, "ntap" => ntap }.each do |kind, layer|
  nets = nets_named(circuit, TAP_NETS[kind])
  taps[kind] = shapes(extraction, nets, layer)
  # Only Metal1 that meets the rail's label through metal ties a contact, so a
  # strap island that reaches the rail only through its own tap ties nothing
  rail_metal = shapes(metal_nets, nets_named(metal_nets.netlist.circuit_by_name($cell_name), TAP_NETS[kind]), metals[0][0])
  contacts[kind] = shapes(extraction, nets, cont) & rail_metal
end
arrays = { "NMOS" => [(nactiv - nwell).data, shapes(extraction, pads, nsd), %w[ptap ntap]],
           "PMOS" => [(pactiv & nwell).data, shapes(extraction, pads, psd), %w[ntap ptap]] }

judged = {}
reported = {}
arrays.each do |kind, (diffusion, on_pad, (inner, outer))|
  found = diffusion.interacting(on_pad)
  flag("output_array", "no #{kind} output array: no #{kind} source or drain on #{PAD}") if found.is_empty?
  inner_ring = "a closed #{inner} ring on #{TAP_NETS[inner]}"
  outer_ring = "a closed #{outer} ring on #{TAP_NETS[outer]}"

  found.each do |array|
    box = dbox(array.bbox)
    rings = judge(enclosing(taps[inner], RBA::Region.new(array)), contacts[inner], judged)
    tied = rings.select(&:reach)
    outers = judge(tied.flat_map { |ring| enclosing(taps[outer], RBA::Region.new(ring.polygon).hulls) }.uniq, contacts[outer], judged)
    tied_outers = outers.select(&:reach)
    if rings.empty?
      flag("#{kind.downcase}_inner_ring", "#{kind} output array is not inside #{inner_ring}", box)
    elsif tied.empty?
      message, at = untied_stretch(rings)
      flag("#{kind.downcase}_inner_ring", "#{kind} output array's #{inner} ring on #{TAP_NETS[inner]} is closed, but #{message}", at)
    elsif outers.empty?
      flag("#{kind.downcase}_outer_ring", "#{kind} output array's #{inner} ring is not inside #{outer_ring}", box)
    elsif tied_outers.empty?
      message, at = untied_stretch(outers)
      flag("#{kind.downcase}_outer_ring", "#{kind} output array's #{outer} ring on #{TAP_NETS[outer]} is closed, but #{message}", at)
    else
      puts "rota_qa: #{$cell_name} #{kind} array#{place(box)} is inside #{inner_ring} inside #{outer_ring}"
    end
    [[inner, tied], [outer, tied_outers]].each do |tap, accepted|
      accepted.each { |ring| reported[ring.polygon.bbox.to_s] ||= [tap, dbox(ring.polygon.bbox), ring.reach] }
    end
  end
end

reported.each_value do |tap, at, reach|
  puts "rota_qa: #{$cell_name} #{tap} ring on #{TAP_NETS[tap]}#{place(at)} is tied within #{um(reach)} um"
end

finish
