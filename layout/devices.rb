module Rota
  LAYERS = {
    "Activ" => [1, 0], "GatPoly" => [5, 0], "Cont" => [6, 0], "pSD" => [14, 0], "NWell" => [31, 0],
    "ThickGateOx" => [44, 0], "Metal1" => [8, 0], "Via1" => [19, 0], "Metal2" => [10, 0], "Via2" => [29, 0],
    "Metal3" => [30, 0], "Via3" => [49, 0], "Metal4" => [50, 0], "Via4" => [66, 0], "Metal5" => [67, 0],
    "TopVia1" => [125, 0], "TopMetal1" => [126, 0], "TopVia2" => [133, 0], "TopMetal2" => [134, 0],
    "prBoundary" => [189, 4]
  }
  METALS = %w[Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2]

  # cut between METALS[i] and METALS[i + 1]: size, space in arrays, enclosure below and above
  CUTS = [
    ["Via1", 0.19, 0.29, 0.05, 0.05],
    ["Via2", 0.19, 0.29, 0.05, 0.05],
    ["Via3", 0.19, 0.29, 0.05, 0.05],
    ["Via4", 0.19, 0.29, 0.05, 0.05],
    ["TopVia1", 0.42, 0.42, 0.1, 0.42],
    ["TopVia2", 0.9, 1.06, 0.5, 0.5]
  ]

  # A grid of cuts only needs the array spacing above (Cnt.b1, V1.b1) when it
  # runs past this many rows and columns, so thin columns take the plain one
  PLAIN_SPACE = {
    "Cont" => [0.18, 4], "Via1" => [0.22, 3], "Via2" => [0.22, 3], "Via3" => [0.22, 3], "Via4" => [0.22, 3]
  }

  CONT = 0.16
  CONT_SPACE = 0.2
  CONT_ACTIV = 0.07
  CONT_GATE = 0.11
  CONT_POLY = 0.07
  POLY_CONT_ACTIV = 0.14
  ENDCAP = 0.18
  TGO_OVER = 0.34
  NWELL_OVER = 0.62
  PSD_OVER = 0.4
  M1_END = 0.05
  BAR = 0.3
  BAR_GAP = 0.25

  Mos = Struct.new(:strips, :gates, :activ, :top, :bottom)

  class Canvas
    attr_reader :layout, :cell

    def initialize(layout, cell)
      @layout = layout
      @cell = cell
      @index = {}
    end

    def um(value)
      (value / 0.005).round * 5
    end

    def layer(name, datatype = nil)
      number, drawing = LAYERS.fetch(name)
      key = [number, datatype || drawing]
      @index[key] ||= @layout.layer(RBA::LayerInfo.new(*key))
    end

    def box(name, x0, y0, x1, y1)
      x0, x1 = [x0, x1].minmax
      y0, y1 = [y0, y1].minmax
      shape = RBA::Box.new(um(x0), um(y0), um(x1), um(y1))
      @cell.shapes(layer(name)).insert(shape)
      shape
    end

    def region(name, datatype = nil)
      RBA::Region.new(@cell.begin_shapes_rec(layer(name, datatype))).merged
    end

    def insert(name, region)
      @cell.shapes(layer(name)).insert(region)
    end

    def pin(metal, x0, y0, x1, y1, net, labelled: true)
      box(metal, x0, y0, x1, y1)
      @cell.shapes(layer(metal, 2)).insert(RBA::Box.new(um(x0), um(y0), um(x1), um(y1)))
      label(metal, net, (x0 + x1) / 2.0, (y0 + y1) / 2.0) if labelled
    end

    def label(metal, net, x, y)
      @cell.shapes(layer(metal, 25)).insert(RBA::Text.new(net, um(x), um(y)))
    end
  end

  # CUTS

  # Fills every polygon of allowed (in dbu) with the largest grid of cuts that
  # keeps the enclosure on all sides, centred in the polygon's box.
  # With plain [space, limit] a grid that stays within limit rows or columns
  # at that space keeps it.
  def self.cut_grid(cv, allowed, size, space, enclosure, plain = nil)
    size, array_space, enclosure = cv.um(size), cv.um(space), cv.um(enclosure)
    cuts = RBA::Region.new
    allowed.merged.each do |polygon|
      inner = RBA::Region.new(polygon).sized(-enclosure)
      next if inner.is_empty?
      bbox = inner.bbox
      pitch = size + array_space
      if plain
        dense = size + cv.um(plain[0])
        columns = (bbox.width - size) / dense + 1
        rows = (bbox.height - size) / dense + 1
        pitch = dense if columns <= plain[1] || rows <= plain[1]
      end
      columns = (bbox.width - size) / pitch + 1
      rows = (bbox.height - size) / pitch + 1
      next if columns < 1 || rows < 1
      x0 = bbox.left + ((bbox.width - (columns - 1) * pitch - size) / 2 / 5) * 5
      y0 = bbox.bottom + ((bbox.height - (rows - 1) * pitch - size) / 2 / 5) * 5
      grid = RBA::Region.new
      columns.times do |i|
        rows.times do |j|
          grid.insert(RBA::Box.new(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
        end
      end
      cuts += grid.inside(inner)
    end
    cuts
  end

  # Stacks cuts from metal METALS[low] to METALS[high] over the area given in um,
  # drawing the metal of every level in between.
  def self.stack(cv, low, high, x0, y0, x1, y1, plain: false)
    area = RBA::Region.new(RBA::Box.new(cv.um(x0), cv.um(y0), cv.um(x1), cv.um(y1)))
    stack_region(cv, low, high, area, plain: plain)
  end

  # Each polygon of area gets cuts on every level or nothing, so no metal is
  # left without a cut; cuts keep their spacing to cuts already drawn.
  def self.stack_region(cv, low, high, area, plain: false)
    placed = 0
    opened = area.merged.sized(-99).sized(99) & area
    opened.merged.each do |polygon|
      piece = RBA::Region.new(polygon)
      levels = (low...high).map do |level|
        name, size, space, below, above = CUTS[level]
        rule = plain ? PLAIN_SPACE[name] : nil
        found = cut_grid(cv, piece, size, space, [below, above].max, rule)
        found.not_interacting(cv.region(name).sized(cv.um(rule ? rule[0] : space) - 1))
      end
      next if levels.any?(&:is_empty?)
      (low...high).each_with_index do |level, i|
        cv.insert(CUTS[level][0], levels[i])
        cv.insert(METALS[level], piece)
        cv.insert(METALS[level + 1], piece)
      end
      placed += 1
    end
    placed > 0
  end

  # Contacts in a column or row over a box in um, centred, at the contact pitch.
  def self.contacts(cv, x0, y0, x1, y1, plain: false)
    area = RBA::Region.new(RBA::Box.new(cv.um(x0), cv.um(y0), cv.um(x1), cv.um(y1)))
    cv.insert("Cont", cut_grid(cv, area, CONT, CONT_SPACE, 0, plain ? PLAIN_SPACE["Cont"] : nil))
  end

  # TRANSISTORS

  # Width of a row of nf gates whose strips alternate source and drain,
  # starting with a source strip
  def self.row_width(l, nf, gap, drain_gap = gap)
    nf * l + (0..nf).sum { |i| i.even? ? gap : drain_gap }
  end

  # nf gates of length l across one Activ of height w; x, y is the lower left
  # corner of the Activ. Even strips are sources of width gap, odd strips
  # drains of width drain_gap, each with its contact column in the middle.
  def self.mos_row(cv, type, w, l, nf, gap, x, y, metal_width: CONT, drain_gap: gap, drain_metal: metal_width)
    width = row_width(l, nf, gap, drain_gap)
    cv.box("Activ", x, y, x + width, y + w)
    strips = []
    gates = []
    edge = x
    (0..nf).each do |i|
      strip = i.even? ? gap : drain_gap
      strips << edge + strip / 2.0
      edge += strip
      break if i == nf
      gates << edge + l / 2.0
      edge += l
    end
    bottom = y + CONT_ACTIV
    top = y + w - CONT_ACTIV
    strips.each_with_index do |sx, i|
      metal = i.even? ? metal_width : drain_metal
      contacts(cv, sx - CONT / 2.0, bottom, sx + CONT / 2.0, top, plain: true)
      cv.box("Metal1", sx - metal / 2.0, bottom - M1_END, sx + metal / 2.0, top + M1_END)
    end
    if type == :p
      cv.box("pSD", x - PSD_OVER, y - PSD_OVER, x + width + PSD_OVER, y + w + PSD_OVER)
    end
    Mos.new(strips, gates, [x, y, x + width, y + w], top + M1_END, bottom - M1_END)
  end

  # Gate poly of one finger from the Activ's lower endcap up to y1 (or down).
  def self.gate(cv, gx, l, y0, y1)
    cv.box("GatPoly", gx - l / 2.0, y0, gx + l / 2.0, y1)
  end

  # A poly head of one contact at (gx, cy), with its Metal1 pad.
  def self.poly_contact(cv, gx, cy, l)
    half = [l / 2.0, CONT / 2.0 + CONT_POLY].max
    cv.box("GatPoly", gx - half, cy - CONT / 2.0 - CONT_POLY, gx + half, cy + CONT / 2.0 + CONT_POLY)
    cv.box("Cont", gx - CONT / 2.0, cy - CONT / 2.0, gx + CONT / 2.0, cy + CONT / 2.0)
    cv.box("Metal1", gx - CONT / 2.0 - M1_END, cy - CONT / 2.0 - M1_END, gx + CONT / 2.0 + M1_END, cy + CONT / 2.0 + M1_END)
  end

  # A MOS of count fingers whose gates join in a poly bar beside the Activ, on
  # the side bar (:top or :bottom), with one contact at the middle gate.
  # Returns the row, and the gate contact's x and y.
  def self.mos(cv, type, finger_w, l, count, gap, x, y0, bar)
    row = mos_row(cv, type, finger_w, l, count, gap, x, y0)
    toward = bar == :top ? 1 : -1
    near = bar == :top ? y0 + finger_w : y0
    far = bar == :top ? y0 : y0 + finger_w
    bar0 = near + toward * BAR_GAP
    bar1 = bar0 + toward * BAR
    row.gates.each { |gx| gate(cv, gx, l, far - toward * ENDCAP, bar1) }
    cv.box("GatPoly", row.gates.first - l / 2.0, bar0, row.gates.last + l / 2.0, bar1)
    gate_x = row.gates[count / 2]
    bar_y = (bar0 + bar1) / 2.0
    cv.box("Cont", gate_x - CONT / 2.0, bar_y - CONT / 2.0, gate_x + CONT / 2.0, bar_y + CONT / 2.0)
    cv.box("Metal1", gate_x - 0.13, bar_y - 0.13, gate_x + 0.13, bar_y + 0.13)
    [row, gate_x, bar_y]
  end

  # A MOS capacitor: one finger with source and drain joined in Metal1 on the
  # side away from the gate bar. Returns the row, the gate contact and the
  # strap's y.
  def self.mos_capacitor(cv, type, w, l, gap, x, y0, bar)
    row, gate_x, bar_y = mos(cv, type, w, l, 1, gap, x, y0, bar)
    strap_y = bar == :top ? row.bottom - BAR_GAP - 0.13 : row.top + BAR_GAP + 0.13
    cv.box("Metal1", row.strips.first - CONT / 2.0, strap_y - 0.13, row.strips.last + CONT / 2.0, strap_y + 0.13)
    row.strips.each { |sx| cv.box("Metal1", sx - CONT / 2.0, [strap_y, row.bottom].min, sx + CONT / 2.0, [strap_y, row.top].max) }
    [row, gate_x, bar_y, strap_y]
  end

  # Height of one upright device of a MOS resistor, contacts at both ends
  def self.resistor_height(l)
    l + 2 * (CONT_GATE + CONT + CONT_ACTIV)
  end

  # A MOS resistor: count upright devices of width w and length l side by side
  # in series, gates joined by a poly ladder at mid height and contacted
  # between the middle two. The chain starts at the end start (:bottom or
  # :top) of the first device. Returns the gate contact, the start contact and
  # the free end of the last device.
  def self.mos_resistor(cv, type, w, l, count, pitch, x, y0, start)
    reach = CONT_GATE + CONT + CONT_ACTIV
    y1 = y0 + resistor_height(l)
    low = y0 + CONT_ACTIV + CONT / 2.0
    high = y1 - CONT_ACTIV - CONT / 2.0
    centres = (0...count).map { |i| x + w / 2.0 + i * pitch }
    centres.each do |cx|
      cv.box("Activ", cx - w / 2.0, y0, cx + w / 2.0, y1)
      cv.box("GatPoly", cx - w / 2.0 - ENDCAP, y0 + reach, cx + w / 2.0 + ENDCAP, y1 - reach)
      [low, high].each do |cy|
        cv.box("Cont", cx - CONT / 2.0, cy - CONT / 2.0, cx + CONT / 2.0, cy + CONT / 2.0)
        cv.box("Metal1", cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
      end
    end
    mid = (y0 + y1) / 2.0
    cv.box("GatPoly", centres.first, mid - BAR / 2.0, centres.last, mid + BAR / 2.0)
    gate_x = (centres[count / 2 - 1] + centres[count / 2]) / 2.0
    cv.box("Cont", gate_x - CONT / 2.0, mid - CONT / 2.0, gate_x + CONT / 2.0, mid + CONT / 2.0)
    cv.box("Metal1", gate_x - 0.13, mid - 0.13, gate_x + 0.13, mid + 0.13)

    first = start == :bottom ? low : high
    other = start == :bottom ? high : low
    (0...count - 1).each do |i|
      cy = i.even? ? other : first
      cv.box("Metal1", centres[i] - 0.15, cy - 0.15, centres[i + 1] + 0.15, cy + 0.15)
    end
    if type == :p
      cv.box("pSD", x - PSD_OVER - ENDCAP, y0 - PSD_OVER, centres.last + w / 2.0 + ENDCAP + PSD_OVER, y1 + PSD_OVER)
    end
    finish = count.even? ? first : other
    { gate: [gate_x, mid], start: [centres.first, first], finish: [centres.last, finish] }
  end

  def self.thick_oxide(cv, x0, y0, x1, y1)
    cv.box("ThickGateOx", x0 - TGO_OVER, y0 - TGO_OVER, x1 + TGO_OVER, y1 + TGO_OVER)
  end

  # TAPS AND RINGS

  # A tap strip in um: Activ with a contact row and Metal1, pSD for a ptap.
  def self.tap(cv, type, x0, y0, x1, y1)
    cv.box("Activ", x0, y0, x1, y1)
    contacts(cv, x0 + CONT_ACTIV, y0 + CONT_ACTIV, x1 - CONT_ACTIV, y1 - CONT_ACTIV)
    cv.box("Metal1", x0, y0, x1, y1)
    cv.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1) if type == :p
  end

  # A closed ring of tap of width w whose outer edge is the box in um.
  def self.ring(cv, type, x0, y0, x1, y1, w)
    tap(cv, type, x0, y0, x1, y0 + w)
    tap(cv, type, x0, y1 - w, x1, y1)
    tap(cv, type, x0, y0 + w, x0 + w, y1 - w)
    tap(cv, type, x1 - w, y0 + w, x1, y1 - w)
    if type == :n
      cv.box("NWell", x0 - NWELL_OVER, y0 - NWELL_OVER, x1 + NWELL_OVER, y0 + w + NWELL_OVER)
      cv.box("NWell", x0 - NWELL_OVER, y1 - w - NWELL_OVER, x1 + NWELL_OVER, y1 + NWELL_OVER)
      cv.box("NWell", x0 - NWELL_OVER, y0, x0 + w + NWELL_OVER, y1)
      cv.box("NWell", x1 - w - NWELL_OVER, y0, x1 + NWELL_OVER, y1)
    end
  end
end
