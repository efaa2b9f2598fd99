setplot const
{{VECTORS}}
{{SEARCH}}
