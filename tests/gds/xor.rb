require_relative "layers"

def read_top(file)
  raise Refused, "#{file}: missing" unless File.file?(file)
  layout = RBA::Layout.new
  begin
    layout.read(file)
  rescue => error
    raise Refused, "#{file}: #{error.message}"
  end
  tops = layout.top_cells
  raise Refused, "#{file}: #{tops.size} top cells" if tops.size != 1
  [layout, tops[0]]
end

# flat polygons and labels of one layer, both empty where the file lacks the layer
def content(layout, top, layer, datatype)
  index = layout.find_layer(layer, datatype)
  return [RBA::Region.new, []] if index.nil?
  labels = RBA::Texts.new(top.begin_shapes_rec(index)).each.map do |text|
    [text.string, text.trans.disp.x, text.trans.disp.y]
  end
  [RBA::Region.new(top.begin_shapes_rec(index)), labels]
end

def compare(first_file, second_file)
  first, first_top = read_top(first_file)
  second, second_top = read_top(second_file)
  raise Refused, "database units differ (#{first.dbu} and #{second.dbu})" if first.dbu != second.dbu
  dbu = first.dbu

  layers = (first.layer_infos + second.layer_infos).map { |info| [info.layer, info.datatype] }.uniq.sort
  differ = 0
  layers.each do |layer, datatype|
    first_shapes, first_labels = content(first, first_top, layer, datatype)
    second_shapes, second_labels = content(second, second_top, layer, datatype)

    shapes = first_shapes ^ second_shapes
    counts = Hash.new(0)
    first_labels.each { |label| counts[label] += 1 }
    second_labels.each { |label| counts[label] -= 1 }
    labels = counts.keys.reject { |label| counts[label] == 0 }
    next if shapes.is_empty? && labels.empty?

    extent = shapes.bbox
    labels.each { |_, x, y| extent += RBA::Box.new(x, y, x, y) }
    differ += 1
    key = "#{layer}/#{datatype}"
    area = format("%.4f", shapes.area * dbu * dbu)
    puts "layer #{[key, NAMES[key]].compact.join(" ")} differs by #{area} um2 and #{labels.size} labels in #{extent.to_dtype(dbu)}"
  end

  puts "xor: #{first_file} #{second_file} #{layers.size} layers, #{differ} differ"
  differ == 0
end

# klayout -b -r tests/gds/xor.rb -rd pairs="A1.gds B1.gds A2.gds B2.gds"
# takes several pairs, because every KLayout start costs about two seconds
files = $pairs.to_s.split
abort "xor: pairs are not given" if files.empty?
abort "xor: #{files.size} files do not make pairs" if files.size.odd?

same = true
files.each_slice(2) do |first_file, second_file|
  begin
    same &= compare(first_file, second_file)
  rescue Refused => error
    puts "xor: #{first_file} #{second_file}: #{error.message}"
    same = false
  end
end
exit(same ? 0 : 1)
