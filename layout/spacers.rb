TAP = 1.0
TAP_GAP = 0.6
TIES = { "iovss" => :p, "iovdd" => :n }
# a tap's NWell stops at the keep-out
TAP_EDGE = KEEPOUT + Rota::NWELL_OVER

# TAPS

# The lowest metal that carries rails of net, and those rails
def lowest_rails(net)
  rails = KIT["rails"].select { |rail| rail["net"] == net }
  raise "the kit gives no #{net} rail" if rails.empty?
  level = rails.map { |rail| Rota::METALS.index(rail["layer"]) }.min
  [level, rails.select { |rail| Rota::METALS.index(rail["layer"]) == level }]
end

# A tap over area with its contacts and Metal1, in pSD or NWell, with cuts
# up to the rail on metal level
def rail_tap(type, area, level)
  CV.insert("Activ", area)
  CV.insert("Cont", Rota.cut_grid(CV, area, Rota::CONT, Rota::CONT_SPACE, Rota::CONT_ACTIV))
  CV.insert("Metal1", area)
  if type == :p
    CV.insert("pSD", area.sized(CV.um(0.1)))
  else
    CV.insert("NWell", area.sized(CV.um(Rota::NWELL_OVER)))
  end
  raise "a tap has no cuts to its rail" unless Rota.stack_region(CV, 0, level, area)
end

# RAILS

# Each rail carries one label, so a piece cut off it would be a net of its own
def rail_pin(rails, rail, x0, y0, x1, y1, labelled: true)
  CV.pin(rail["layer"], x0, y0, x1, y1, rail["net"], labelled: labelled)
  rails[[rail["net"], rail["layer"]]] += box_region(x0, y0, x1, y1)
end

# Rails of one net on stacked layers meet through cuts where they cross the
# patches
def rail_patches(rails, stripes)
  levels = rails.keys.map { |_, layer| Rota::METALS.index(layer) }
  (levels.min...levels.max).each do |level|
    rails.keys.map(&:first).uniq.each do |net|
      shared = rails[[net, Rota::METALS[level]]] & rails[[net, Rota::METALS[level + 1]]]
      Rota.stack_region(CV, level, level + 1, shared & stripes)
    end
  end
end

# FILL

def draw_fill(width)
  CV.box("prBoundary", 0, 0, width, HEIGHT)
  rails = Hash.new { |hash, key| hash[key] = RBA::Region.new }
  KIT["rails"].each { |rail| rail_pin(rails, rail, 0, rail["y0"], width, rail["y1"]) }
  rail_patches(rails, PATCHES.map { |x| box_region(x - 3.0, 0, x + 3.0, HEIGHT) }.sum(RBA::Region.new))

  TIES.each do |net, type|
    level, tied = lowest_rails(net)
    tied.each do |rail|
      middle = (rail["y0"] + rail["y1"]) / 2.0
      rail_tap(type, box_region(TAP_EDGE, middle - TAP / 2.0, width - TAP_EDGE, middle + TAP / 2.0), level)
    end
  end
end

# CORNER

# Each rail runs in from the right edge at its height in a pad cell and turns
# up to the top edge at the same distance from the left, so a pad cell in R0
# abuts on the right and one turned by 90 degrees abuts on top. Rails of one
# layer nest, so no two of them cross. Rails of one net on stacked layers
# meet in a patch of cuts at the elbow.
def draw_corner(size)
  edges = KIT["corner"]["edges"]
  raise "the kit's corner joins its #{edges.join(' and ')} edges, and ours is drawn for right and top" unless edges == %w[right top]
  CV.box("prBoundary", 0, 0, size, size)
  rails = Hash.new { |hash, key| hash[key] = RBA::Region.new }
  KIT["rails"].each do |rail|
    y0, y1 = rail["y0"], rail["y1"]
    rail_pin(rails, rail, y0, y0, size, y1)
    rail_pin(rails, rail, y0, y1, y1, size, labelled: false)
  end
  elbows = KIT["rails"].map { |rail| (rail["y0"] + rail["y1"]) / 2.0 }.uniq
  rail_patches(rails, elbows.map { |m| box_region(m - 3.0, m - 3.0, m + 3.0, m + 3.0) }.sum(RBA::Region.new))

  # Each leg has a straight tap of its own, which keeps every cut grid on a
  # box, so the taps stop apart at the elbow
  TIES.each do |net, type|
    level, tied = lowest_rails(net)
    tied.each do |rail|
      low = (rail["y0"] + rail["y1"] - TAP) / 2.0
      high = low + TAP
      rail_tap(type, box_region(low, low, size - TAP_EDGE, high), level)
      rail_tap(type, box_region(low, high + TAP_GAP, high, size - TAP_EDGE), level)
    end
  end
end

if CELL["kind"] == "spacer"
  draw_fill(WIDTH)
elsif CELL["kind"] == "corner"
  draw_corner(HEIGHT)
else
  raise "#{$cell} is a #{CELL['kind']} cell, which spacers.rb does not draw"
end
