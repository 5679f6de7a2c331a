# frozen_string_literal: true
#=========================================================================================
# row378.drc -- yaqa's template deck for SG13G2 standard cells (yaqa brief, section 3).
#
# Checks that the kit's rule decks do not make, in the style of the kit's decks
# ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks): one rule family,
# rules named row378.N after the brief's list, one output category a rule.
#
#   row378.1  cell height (prBoundary) equals row_height
#   row378.2  cell width (prBoundary) is a whole, non-zero number of row_site
#
# The cell's prBoundary is the set of shapes on layer qa_prboundary (189/4, as
# sg13g2_stdcell's cells carry it) drawn in the top cell itself. A cell with no
# prBoundary, more than one, or one that is not a rectangle has neither height
# nor width: it is a violation of both rules, marked on the cell's extent.
#
# Rules 3 to 8 of the brief's section 3 are not built in this deck.
#
# Values come from yaqa's specification through -rd (yaqa::spec::rd_args):
#   input, topcell, report   layout file, its top cell, the .lyrdb to write
#   row_height, row_site     um (spec/row.spec)
#   qa_prboundary            layer/datatype of the prBoundary (spec/qa.spec)
# A missing value stops the deck with an error and no report (the caller
# counts that as a failure).
#=========================================================================================

def row378_need(name)
  v = eval("$#{name}")
  raise "row378: missing -rd #{name}" if v.nil? || v.to_s.strip.empty?
  v.to_s.strip
end

def row378_number(name)
  s = row378_need(name)
  raise "row378: -rd #{name}=#{s} is not a positive number" unless s =~ /\A[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?\z/ && s.to_f > 0
  s.to_f
end

input_file = row378_need('input')
top_name   = row378_need('topcell')
report_file = row378_need('report')
row_height = row378_number('row_height')
row_site   = row378_number('row_site')
bnd_spec   = row378_need('qa_prboundary')
raise "row378: -rd qa_prboundary=#{bnd_spec} is not LAYER/DATATYPE" unless bnd_spec =~ %r{\A(\d+)/(\d+)\z}
bnd_layer = Regexp.last_match(1).to_i
bnd_dtype = Regexp.last_match(2).to_i

source(input_file, top_name)
report("yaqa row378 template deck: #{top_name}", report_file)
flat

ly   = source.layout
top  = source.cell_obj
raise "row378: top cell #{top_name} not found in #{input_file}" if top.nil? || top.name != top_name
dbu  = ly.dbu

# heights and sites in database units (integers: no rounding in the comparison)
height_dbu = (row_height / dbu).round
site_dbu   = (row_site / dbu).round
raise "row378: row_height #{row_height} is not a whole number of database units (#{dbu})" if (height_dbu * dbu - row_height).abs > dbu / 1000.0
raise "row378: row_site #{row_site} is not a whole number of database units (#{dbu})" if (site_dbu * dbu - row_site).abs > dbu / 1000.0

#================================================
#----------- the cell's prBoundary --------------
#================================================

# shapes on the prBoundary layer of the top cell itself (not of its children)
# (boxes, polygons and paths; texts on the layer are not boundaries)
bnd = RBA::Region.new
n_bnd = 0
li = ly.find_layer(bnd_layer, bnd_dtype)
unless li.nil?
  top.shapes(li).each do |s|
    next unless s.is_box? || s.is_polygon? || s.is_simple_polygon? || s.is_path?
    bnd.insert(s.polygon)
    n_bnd += 1
  end
end

# the cell's extent (marker for a cell without a usable prBoundary)
extent_box = top.bbox
extent_box = RBA::Box.new(0, 0, 0, 0) if extent_box.empty?
extent = RBA::Region.new(extent_box)

h_bad = true
w_bad = true
marks = extent
bnd_text = ''
if n_bnd != 1
  bnd_text = "#{n_bnd} prBoundary shapes (#{bnd_layer}/#{bnd_dtype}) in #{top_name}, need exactly one"
else
  poly = bnd.each.to_a.first
  if poly.nil? || !poly.is_box? || poly.bbox.empty? || poly.area == 0
    bnd_text = "the prBoundary (#{bnd_layer}/#{bnd_dtype}) of #{top_name} is not a rectangle"
  else
    box = poly.bbox
    marks = RBA::Region.new(box)
    h_bad = box.height != height_dbu
    w_bad = box.width <= 0 || (box.width % site_dbu) != 0
    bnd_text = format('prBoundary %.3f x %.3f um', box.width * dbu, box.height * dbu)
  end
end
# a violation always leaves a marker: a degenerate marker shape is replaced
# by one database unit square at the origin
marks = RBA::Region.new(RBA::Box.new(0, 0, 1, 1)) if marks.is_empty?
h_marks = h_bad ? marks.dup : RBA::Region.new
w_marks = w_bad ? marks.dup : RBA::Region.new
puts "row378 #{top_name}: #{bnd_text}"

#================================================
#----------------- row378 rules -----------------
#================================================

# Rule row378.1: the cell height (prBoundary) is row_height.
row378_1 = DRC::DRCLayer.new(self, h_marks)
row378_1.output('row378.1',
                "row378.1: cell height (prBoundary #{bnd_layer}/#{bnd_dtype}, exactly one rectangle) is #{row_height} um; #{bnd_text}")

# Rule row378.2: the cell width (prBoundary) is a multiple of row_site.
row378_2 = DRC::DRCLayer.new(self, w_marks)
row378_2.output('row378.2',
                "row378.2: cell width (prBoundary #{bnd_layer}/#{bnd_dtype}, exactly one rectangle) is a multiple of the #{row_site} um site; #{bnd_text}")

puts "row378 #{top_name}: done"
