use avrow::{draw, Output};
use avrow_tech::kit::KitFiles;
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage:
  avrow tech -o FILE [--kit ihp-sg13g2] [--pdk-root DIR] [--flow-home DIR]
  avrow cell tap|tiehi|tielo [--sites N] -o DIR [--tech FILE] [--cells DIR] [--report FILE]";

struct Options {
    words: Vec<String>,
}

impl Options {
    fn take(&mut self, flag: &str) -> Result<Option<String>, String> {
        match self.words.iter().position(|w| w == flag) {
            None => Ok(None),
            Some(i) if i + 1 < self.words.len() => {
                let value = self.words.remove(i + 1);
                self.words.remove(i);
                Ok(Some(value))
            }
            Some(_) => Err(format!("{} needs a value", flag)),
        }
    }

    fn finish(self) -> Result<Vec<String>, String> {
        if let Some(flag) = self.words.iter().find(|w| w.starts_with('-')) {
            return Err(format!("unknown option {}", flag));
        }
        Ok(self.words)
    }
}

fn environment(name: &str) -> Result<PathBuf, String> {
    std::env::var_os(name).map(PathBuf::from).ok_or_else(|| format!("{} is not set; give it or the matching option", name))
}

fn tech(mut options: Options) -> Result<(), String> {
    let output = options.take("-o")?.ok_or("avrow tech needs -o FILE")?;
    let kit = options.take("--kit")?.unwrap_or_else(|| avrow_tech::KIT.to_string());
    let pdk_root = match options.take("--pdk-root")? {
        Some(path) => PathBuf::from(path),
        None => environment("PDK_ROOT")?,
    };
    let flow_home = match options.take("--flow-home")? {
        Some(path) => PathBuf::from(path),
        None => environment("FLOW_HOME")?,
    };
    let rest = options.finish()?;
    if !rest.is_empty() {
        return Err(format!("unexpected argument {}", rest[0]));
    }
    let files = KitFiles::locate(&pdk_root, &flow_home, &kit).map_err(|e| e.to_string())?;
    let tech = avrow_tech::kit::read(&files).map_err(|e| e.to_string())?;
    let text = tech.to_toml().map_err(|e| e.to_string())?;
    avrow_views::write_atomic(&PathBuf::from(&output), text.as_bytes()).map_err(|e| format!("cannot write {}: {}", output, e))
}

fn cell(mut options: Options) -> Result<(), String> {
    let output = options.take("-o")?.ok_or("avrow cell needs -o DIR")?;
    let tech_file = options.take("--tech")?.unwrap_or_else(|| "tech/sg13g2.toml".into());
    let cells = options.take("--cells")?.unwrap_or_else(|| "cells".into());
    let report = options.take("--report")?;
    let sites = match options.take("--sites")? {
        None => None,
        Some(text) => Some(text.parse::<u32>().map_err(|_| format!("--sites '{}' is not a whole number", text))?),
    };
    let rest = options.finish()?;
    let [kind] = rest.as_slice() else {
        return Err("avrow cell needs exactly one cell kind (tap, tiehi or tielo)".into());
    };
    let tech = avrow_tech::Tech::load(&PathBuf::from(&tech_file)).map_err(|e| e.to_string())?;
    let output = Output { folder: PathBuf::from(output), report: report.map(PathBuf::from) };
    let drawn = draw(&tech, kind, sites, &PathBuf::from(cells))?;
    output.write(&drawn)
}

fn main() -> ExitCode {
    let mut words: Vec<String> = std::env::args().skip(1).collect();
    if words.is_empty() {
        eprintln!("{}", USAGE);
        return ExitCode::from(2);
    }
    let command = words.remove(0);
    let options = Options { words };
    let result = match command.as_str() {
        "tech" => tech(options),
        "cell" => cell(options),
        "help" | "--help" | "-h" => {
            println!("{}", USAGE);
            Ok(())
        }
        other => Err(format!("unknown command '{}'\n{}", other, USAGE)),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("avrow: {}", message);
            ExitCode::FAILURE
        }
    }
}
