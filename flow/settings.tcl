# a design setting of flow/avrow.mk, which exports each with its default
proc avrow_setting { hook name } {
  if { ![info exists ::env($name)] } {
    error "$hook: $name is not set; flow/avrow.mk gives it a default"
  }
  return $::env($name)
}

# a setting that must be a whole number of at least minimum
proc avrow_count { hook name minimum } {
  set value [avrow_setting $hook $name]
  if { ![string is entier -strict $value] || $value < $minimum } {
    error "$hook: $name must be a whole number of at least $minimum, not '$value'"
  }
  return $value
}
