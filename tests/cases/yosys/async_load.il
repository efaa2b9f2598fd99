module \mapping_top
  wire input 1 \clk
  wire input 2 \load
  wire input 3 \value
  wire input 4 \d
  wire output 5 \q
  cell $_ALDFF_PP_ \stored
    connect \C \clk
    connect \L \load
    connect \AD \value
    connect \D \d
    connect \Q \q
  end
end
