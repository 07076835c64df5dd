require_relative "layers"

FREE = ["31/0", "14/0", "7/0"]
RAIL = ["8/0", "8/2", "8/25"]
TAP = ["1/0", "6/0"]

def number(name, value)
  abort "outside: #{name} is not given" if value.nil?
  Float(value) rescue abort("outside: #{name} '#{value}' is not a number")
end

# the cell box grown by half a band above and below
def band(box, half, dbu)
  grow = (half / dbu).round
  RBA::Box.new(box.left, box.bottom - grow, box.right, box.top + grow)
end

def check(file, pitch, rail, tap)
  raise Refused, "missing" unless File.file?(file)
  layout = RBA::Layout.new
  begin
    layout.read(file)
  rescue => error
    raise Refused, error.message
  end
  tops = layout.top_cells
  raise Refused, "#{tops.size} top cells" if tops.size != 1
  top = tops[0]
  dbu = layout.dbu

  # cell box
  boundary = layout.find_layer(189, 4)
  raise Refused, "no prBoundary (189/4)" if boundary.nil?
  boxes = RBA::Region.new(top.begin_shapes_rec(boundary))
  raise Refused, "#{boxes.count} prBoundary shapes" if boxes.count != 1
  raise Refused, "prBoundary is not a rectangle" unless boxes.is_box?
  box = boxes.bbox
  if box.height != (pitch / dbu).round
    raise Refused, "prBoundary is #{box.height * dbu} um high, bit_pitch is #{pitch}"
  end

  # shapes and labels past the allowed area, layer by layer
  found = 0
  indexes = layout.layer_indexes.sort_by { |index| [layout.get_info(index).layer, layout.get_info(index).datatype] }
  indexes.each do |index|
    info = layout.get_info(index)
    key = "#{info.layer}/#{info.datatype}"
    next if FREE.include?(key) || index == boundary

    allowed = box
    allowed = band(box, rail, dbu) if RAIL.include?(key)
    allowed = band(box, tap, dbu) if TAP.include?(key)

    extent = (RBA::Region.new(top.begin_shapes_rec(index)) - RBA::Region.new(allowed)).bbox
    RBA::Texts.new(top.begin_shapes_rec(index)).each do |text|
      point = RBA::Point.new(text.trans.disp)
      extent += RBA::Box.new(point, point) unless allowed.contains?(point)
    end
    next if extent.empty?

    found += 1
    puts "layer #{[key, NAMES[key]].compact.join(" ")} outside in #{extent.to_dtype(dbu)}"
  end

  puts "outside: #{file} #{top.name} #{layout.layer_indexes.size} layers, #{found} outside"
  found == 0
end

# klayout -b -r tests/gds/outside.rb -rd files="A.gds B.gds" -rd bit_pitch=3.78 -rd rail_width=0.44 -rd tap_width=0.30
# takes several files, because every KLayout start costs about two seconds
abort "outside: files are not given" if $files.nil? || $files.split.empty?
pitch = number("bit_pitch", $bit_pitch)
rail = number("rail_width", $rail_width) / 2
tap = number("tap_width", $tap_width) / 2

clean = true
$files.split.each do |file|
  begin
    clean &= check(file, pitch, rail, tap)
  rescue Refused => error
    puts "outside: #{file}: #{error.message}"
    clean = false
  end
end
exit(clean ? 0 : 1)
