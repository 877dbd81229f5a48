<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>LNA input pair inside one closed p-tap guard ring tied to vss</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text># Guard ring of the LNA input pair: klayout -b -r rules/lna.lydrc -rd input=LAYOUT.gds [-rd report=OUT.lyrdb]

def stop(message)
  $stderr.puts("guard ring: error: #{message}")
  exit(1)
end

def where(box)
  format("(%.2f, %.2f) to (%.2f, %.2f) um", box.left, box.bottom, box.right, box.top)
end

# input
stop("no input layout, run with -rd input=LAYOUT.gds") if $input.to_s.empty?
stop("#{$input}: no such layout") unless File.file?($input)

# KLayout resolves a relative report path against the layout's folder, and a report it can't
# save only warns, so the path is made absolute and its folder checked here.
unless $report.to_s.empty?
  $report = File.expand_path($report)
  stop("#{$report}: folder missing or not writable") unless File.writable?(File.dirname($report))
end
begin
  source(File.expand_path($input))
rescue => error
  stop("#{$input}: unreadable layout (#{error.message.lines.first.strip})")
end
tops = source.layout.top_cells
stop("#{$input}: expected one top cell, found #{tops.size}") if tops.size != 1
report("LNA input pair guard ring", $report) unless $report.to_s.empty?
flat

# layers
nwell = input(64, 20)
diff = input(65, 20)
tap = input(65, 44)
psdm = input(94, 20)
poly = input(66, 20)
poly_res = input(66, 13)
licon = input(66, 44)
li = input(67, 20)
mcon = input(67, 44)
met1 = input(68, 20)
via = input(68, 44)
met2 = input(69, 20)
via2 = input(69, 44)
met3 = input(70, 20)
via3 = input(70, 44)
met4 = input(71, 20)
capm = input(89, 44)

source_drain = diff - poly
ptap = (tap &amp; psdm) - nwell

# The resistor bodies are cut out of poly and via3 on a MIM top plate is left out, because
# either would join the nets on both sides (outp to vdd through Rcg, ibcg to vss through Cb).
connect(source_drain, licon)
connect(ptap, licon)
connect(poly - poly_res, licon)
connect(licon, li)
connect(li, mcon)
connect(mcon, met1)
connect(met1, via)
connect(via, met2)
connect(met2, via2)
connect(via2, met3)
via3_on_met3 = via3 - capm
connect(met3, via3_on_met3)
connect(via3_on_met3, met4)
[[li, 67], [met1, 68], [met2, 69], [met3, 70], [met4, 71]].each do |metal, number|
  connect(metal, labels(number, 5))
end

extraction = l2n_data
circuit = extraction.netlist.circuit_by_name(tops[0].name)
stop("#{$input}: no circuit extracted for #{tops[0].name}") unless circuit
nets = {}
%w[outp outn vss].each do |name|
  nets[name] = circuit.net_by_name(name) or stop("#{$input}: no net labelled #{name}")
end

# The pair is found by connectivity and not by cell name or position: its devices are the
# diffusions whose source or drain reaches the outp or outn label, or where such a device is a
# cascode, the diffusions that its other side reaches. The vss side is not followed, because
# every source on vss would then count. The replicas drain to ibcg and ibcs, so they are never
# taken for the pair, and a flattened or re-placed layout is checked the same way.
diffusion = diff.data.merged
devices = []
%w[outp outn].each do |name|
  output = extraction.shapes_of_net(nets[name], source_drain.data, true)
  found = diffusion.interacting(output)
  stop("#{$input}: no transistor diffusion connects to #{name}") if found.is_empty?
  found.each do |polygon|
    device = RBA::Region.new(polygon)
    behind = RBA::Region.new
    seen = {}
    ((source_drain.data &amp; device) - output).each do |side|
      net = extraction.probe_net(source_drain.data, side.bbox.center)
      stop("#{$input}: a source or drain of the #{name} device at #{where(polygon.bbox.to_dtype(source.layout.dbu))} is on no net") unless net
      next if seen[net.cluster_id] || net.cluster_id == nets["vss"].cluster_id
      seen[net.cluster_id] = true
      behind += diffusion.interacting(extraction.shapes_of_net(net, source_drain.data, true)) - device
    end
    (behind.is_empty? ? [polygon] : behind.each.to_a).each { |pair| devices &lt;&lt; [name, pair] }
  end
end

# closed rings: every merged p-tap polygon and the holes it encloses
rings = ptap.data.merged.each.map do |polygon|
  filled = RBA::Region.new(RBA::Polygon.new(polygon.each_point_hull.to_a))
  [polygon, filled - RBA::Region.new(polygon)]
end
vss_tap = extraction.shapes_of_net(nets["vss"], ptap.data, true)

dbu = source.layout.dbu
violations = []
marks = Hash.new { |hash, key| hash[key] = polygon_layer }
enclosing = {}
devices.each do |name, polygon|
  device = RBA::Region.new(polygon)
  ring = rings.index { |_, holes| (device - holes).is_empty? }
  enclosing[[name, polygon]] = ring
  next if ring

  box = polygon.bbox.to_dtype(dbu)
  open = rings.any? { |tap, _| polygon.bbox.inside?(tap.bbox) }
  reason = open ? "the p-tap around it is open" : "no p-tap ring surrounds it"
  violations &lt;&lt; "#{name} device at #{where(box)} lies in no closed p-tap ring, #{reason}"
  marks[open ? "ring_open" : "ring_missing"].insert(RBA::DPolygon.new(box))
end

found = enclosing.values.compact.uniq
if found.size > 1
  names = enclosing.select { |_, ring| ring }.keys.map(&amp;:first).uniq.join(" and ")
  violations &lt;&lt; "#{names} devices lie in #{found.size} separate p-tap rings instead of one"
  found.each { |ring| marks["ring_split"].insert(rings[ring][0].bbox.to_dtype(dbu)) }
end
found.each do |ring|
  tap = RBA::Region.new(rings[ring][0])
  next unless tap.interacting(vss_tap).is_empty?

  box = tap.bbox.to_dtype(dbu)
  violations &lt;&lt; "p-tap ring at #{where(box)} around the input pair is not tied to vss"
  marks["ring_untied"].insert(box)
end

# report
descriptions = {
  "ring_missing" => "input pair device with no p-tap ring around it",
  "ring_open" => "input pair device inside an open p-tap ring",
  "ring_split" => "input pair split over separate p-tap rings",
  "ring_untied" => "input pair ring not tied to vss",
}
marks.each { |category, layer| layer.output(category, descriptions[category]) } unless $report.to_s.empty?
violations.each { |line| puts("guard ring: #{line}") }
if violations.empty?
  names = devices.map(&amp;:first).join(", ")
  puts("guard ring: input pair (#{devices.size} devices on #{names}) inside one closed p-tap ring tied to vss")
else
  puts("guard ring: #{violations.size} violations in #{$input}")
  exit(1)
end
</text>
</klayout-macro>
