require "json"
load File.join(File.dirname(__FILE__), "devices.rb")

# INPUTS

ROOT = File.expand_path("..", File.dirname(__FILE__))
raise "usage: klayout -b -r layout/ring_sample.rb -rd out=FILE.gds" unless $out
text = IO.popen(["python3", "-m", "rota.sample", "--json"], chdir: ROOT, &:read)
raise "rota.sample failed" unless $?.success?
SAMPLE = JSON.parse(text)

layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell(SAMPLE["name"])
CV = Rota::Canvas.new(layout, top)

# MASTERS

# The kit's cells come in by reference from its own GDS, and ours from the
# GDS that layout/rota.rb wrote for each
masters = {}
kit_names = SAMPLE["instances"].select { |i| i["kit"] }.map { |i| i["master"] }.uniq
unless kit_names.empty?
  layout.read(SAMPLE["kit_gds"])
  kit_names.each do |name|
    cell = layout.cell(name)
    raise "#{SAMPLE['kit_gds']} has no cell #{name}" unless cell
    masters[name] = cell
  end
end
SAMPLE["instances"].reject { |i| i["kit"] }.map { |i| i["master"] }.uniq.each do |name|
  path = File.join(ROOT, "build", "gds", "#{name}.gds")
  raise "#{path} is missing; build #{name} first" unless File.exist?(path)
  source = RBA::Layout.new
  source.read(path)
  cell = source.cell(name)
  raise "#{path} has no cell #{name}" unless cell
  raise "#{name} already names a cell of the kit" if layout.cell(name)
  masters[name] = layout.create_cell(name)
  masters[name].copy_tree(cell)
end

# PLACEMENT

# KLayout counts rotations in quarter turns, anticlockwise
SAMPLE["instances"].each do |instance|
  raise "rotation #{instance['rotation']} of #{instance['name']}" unless instance["rotation"] % 90 == 0
  trans = RBA::Trans.new(instance["rotation"] / 90, false, CV.um(instance["x"]), CV.um(instance["y"]))
  top.insert(RBA::CellInstArray.new(masters[instance["master"]].cell_index, trans))
end

# LABELS

SAMPLE["labels"].each { |label| CV.label(label["layer"], label["net"], label["x"], label["y"]) }

# Kit cells that the sample does not place
layout.top_cells.each { |cell| layout.prune_cell(cell.cell_index, -1) unless cell.cell_index == top.cell_index }

layout.write($out)
